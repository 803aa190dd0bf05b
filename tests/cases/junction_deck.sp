junction check case
* One of each junction kind in a nested switch; xspare lies outside the switch

.subckt cell A B W VSS
xn1 A g1 B pw sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpw1 pw W sky130_fd_pr__model__parasitic__diode_pw2dn area=100 perim=40
xsub VSS W sky130_fd_pr__model__parasitic__diode_ps2dn area=400 perim=80
xrg1 g1 VSS W sky130_fd_pr__res_high_po w=0.35 l=10
.ends cell

.subckt switch ANT OUT VDD VSS
xcell ANT mid dnw VSS cell
xp1 OUT g2 VDD nw sky130_fd_pr__pfet_01v8 w=10 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xc1 mid OUT sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends switch

vdd vdd 0 1.8
xdut ant out vdd 0 switch
xspare ant out vdd 0 switch

.control
tran 10p 1n
.endc
.end

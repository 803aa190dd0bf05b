* RX series stack
.subckt rx_series ANT RX G F1 F2 F3 F4 F5 VDD VSS

* 1.5 mm: carries the 1.2 A zap at V_GS 3 V with 0.55 V (ss_cold)
xm1 d1 F1 n1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg1 G F1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb1 b1 n1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115
xcf1 ANT n1 sky130_fd_pr__cap_mim_m3_1 w=21.7 l=21.7

* 50 kohm R_G and R_B: w R_G C_off is 160 at 0.9 GHz
xm2 d2 F2 n2 b2 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg2 G F2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb2 b2 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115
xcf2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

* feed-forward MIM graded for 0.2 of the swing (ff_hot)
xm3 d3 F3 n3 b3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg3 G F3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb3 b3 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115
xcf3 n2 n3 sky130_fd_pr__cap_mim_m3_1 w=7.8 l=7.8

* no feed-forward MIM needed here
xm4 d4 F4 n4 b4 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg4 G F4 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb4 b4 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw4 b4 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115

* MIM again, since the on RX shunt lifts this share
xm5 d5 F5 s5 b5 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg5 G F5 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb5 b5 s5 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw5 b5 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115
xcf5 n4 RX sky130_fd_pr__cap_mim_m3_1 w=6.6 l=6.6

* deep n-well, floating at RF
xsub VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=6369 perim=319
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.35 l=538.5

* estimated wire
* Finger straps, contacts and vias of each 1.5 mm device add about 0.07 ohm in the 1.2 A path
rw1 ANT d1 0.07
rw2 n1 d2 0.07
rw3 n2 d3 0.07
rw4 n3 d4 0.07
rw5 n4 d5 0.07
rw6 s5 RX 0.07
cwant ANT VSS 15f
cwn1 n1 VSS 8f
cwn2 n2 VSS 8f
cwn3 n3 VSS 8f
cwn4 n4 VSS 8f
cwrx RX VSS 15f
.ends rx_series

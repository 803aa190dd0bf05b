* RX shunt device
.subckt rx_shunt RX G F VDD VSS

* 1.2 mm: 1.2 A at V_GS 3 V, V_DS 1 V (ss_cold); 0.5 pF off
xm1 d1 F s1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=12
xrg1 G F VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xrb1 b1 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=660 perim=103

* deep n-well, floating at RF
xsub VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1349 perim=147
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.35 l=538.5

* estimated wire
* Drain and source straps of the 1.2 mm device in the 1.2 A path
rw1 RX d1 0.06
rw2 s1 VSS 0.06
cwrx RX VSS 10f
.ends rx_shunt

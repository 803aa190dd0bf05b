* TX shunt stack
.subckt tx_shunt TX G VDD VSS

* 0.3 mm: 21 ohm grounds TX in RX mode, light off load
xm1 TX g1 n1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb1 b1 n1 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51
xcf1 TX n1 sky130_fd_pr__cap_mim_m3_1 w=14.1 l=14.1

* six deep: 0.17 of the 3.16 V TX peak each
xm2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb2 b2 n2 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw2 b2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51
xcf2 n1 n2 sky130_fd_pr__cap_mim_m3_1 w=10.6 l=10.6

* 500 kohm R_G: w R_G C_off is 350 at 0.9 GHz
* It holds the gates near their midpoints through a zap in TX mode, when TX
* follows ANT through the on TX series arm (100 kohm left 4.6 V from the top
* drain to its gate at ff_hot).
xm3 n2 g3 n3 b3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg3 G g3 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb3 b3 n3 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw3 b3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51
xcf3 n2 n3 sky130_fd_pr__cap_mim_m3_1 w=7.4 l=7.4

* feed-forward MIM graded for equal shares (ff_hot)
xm4 n3 g4 n4 b4 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg4 G g4 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb4 b4 n4 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw4 b4 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51
xcf4 n3 n4 sky130_fd_pr__cap_mim_m3_1 w=3.8 l=3.8

* no feed-forward MIM needed here
xm5 n4 g5 n5 b5 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg5 G g5 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb5 b5 n5 VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw5 b5 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51

* device 6
xm6 n5 g6 VSS b6 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=3
xrg6 G g6 VSS sky130_fd_pr__res_high_po w=0.35 l=538.5
xrb6 b6 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw6 b6 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=165 perim=51
xcf6 n5 VSS sky130_fd_pr__cap_mim_m3_1 w=3.1 l=3.1

* deep n-well, floating at RF
xsub VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1864 perim=173
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.35 l=538.5

* estimated wire
cwtx TX VSS 10f
cwn1 n1 VSS 5f
cwn2 n2 VSS 5f
cwn3 n3 VSS 5f
cwn4 n4 VSS 5f
cwn5 n5 VSS 5f
.ends tx_shunt

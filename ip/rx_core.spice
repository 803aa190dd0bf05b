* RX core

.subckt rx_core ANT RX GSERIES GSHUNT ZDNW VDD VSS

* drawn as one cell
xrxseries ANT RX GSERIES f1 f2 f3 f4 f5 node1 upper mid node4 ZDNW VSS rx_series
xrxshunt RX GSHUNT fh VDD VSS rx_shunt
xdetector ANT f1 f2 f3 f4 f5 fh GSERIES GSHUNT upper mid ZDNW hold VDD VSS detector
.ends rx_core

* RX series stack
.subckt rx_series ANT RX G F1 F2 F3 F4 F5 NODE1 UPPER MID NODE4 DNW VSS

* 3 mm top device: runs saturated in a zap, so it is the widest
* Body on its own source through 20 kohm, so that in TX its p-well floats at
* RF between ANT and node 1
xm1 d1 F1 NODE1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=30
xrg1 G F1 DNW sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb1 b1 NODE1 DNW sky130_fd_pr__res_high_po w=0.35 l=19.1
xpw1 b1 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1650 perim=175

* Top body tie to node 2, on with device 2
* The saturated top device's impact-ionisation current, 2 to 15 mA in a zap,
* would lift its p-well by volts through R_B, and node 1 stands too high for a
* deep n-well bias under 3.6 V. The tie holds the p-well on node 2 instead,
* 0.5 to 0.9 V under the source. It shares device 2's gate: on in RX mode and
* in a zap, off in TX. Its own p-well floats at RF on R_B.
xtie b1 F2 UPPER bt sky130_fd_pr__nfet_01v8 w=50 nf=10 l=0.15 ad=7.25 as=8.7 pd=2.9 ps=13.48 m=1
xrbt bt UPPER DNW sky130_fd_pr__res_high_po w=0.35 l=4.06
xpwt bt DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=40
* Hold the tie's p-well midway between its ends at RF
* Left to its well diode it follows the deep n-well, and its drain junction
* on the top p-well came to 0.57 V forward at 20 dBm, 1.8 GHz, tt.
xcbt1 b1 bt sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcbt2 UPPER bt sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cpbt bt VSS 1f
xcf1 ANT NODE1 sky130_fd_pr__cap_mim_m3_1 w=28.7 l=28.7
ccf1 NODE1 VSS 10f

* 2.5 mm: 1.2 A at V_GS 3 V with about 0.5 V
* Its p-well takes the middle node, under its source, so that no p-well of
* the stack sits above node 2 in a zap.
xm2 d2 F2 UPPER b2 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=25
xrg2 G F2 DNW sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb2 b2 MID DNW sky130_fd_pr__res_high_po w=0.35 l=4.06
xpw2 b2 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1375 perim=160
xcf2 NODE1 UPPER sky130_fd_pr__cap_mim_m3_1 w=19.4 l=19.4
ccf2 UPPER VSS 5f

* 40 kohm R_G: w R_G C_g,off is about 500 at 0.9 GHz
xm3 d3 F3 MID b3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=25
xrg3 G F3 DNW sky130_fd_pr__res_high_po w=0.35 l=39.2
xrb3 b3 MID DNW sky130_fd_pr__res_high_po w=0.35 l=4.06
xpw3 b3 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1375 perim=160
xcf3 UPPER MID sky130_fd_pr__cap_mim_m3_1 w=10.3 l=10.3
ccf3 MID VSS 2f

* 20 kohm R_G: a lower ratio keeps V_GS under 3.6 V
xm4 d4 F4 NODE4 b4 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=25
xrg4 G F4 DNW sky130_fd_pr__res_high_po w=0.35 l=19.1
xrb4 b4 NODE4 DNW sky130_fd_pr__res_high_po w=0.35 l=4.06
xpw4 b4 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1375 perim=160

* 10 kohm R_G on the bottom gate, whose source sits on RX
xm5 d5 F5 s5 b5 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=25
xrg5 G F5 DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xrb5 b5 s5 DNW sky130_fd_pr__res_high_po w=0.35 l=4.06
xpw5 b5 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=1375 perim=160
xcf5 NODE4 RX sky130_fd_pr__cap_mim_m3_1 w=8.7 l=8.7
ccf5 NODE4 VSS 2f

* Deep n-well to substrate; the detector biases it
xsub VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=9600 perim=400

* estimated wire
* Straps, contacts and vias of each device, about 0.05 ohm in the 1.2 A path
rw1 ANT d1 0.05
rw2 NODE1 d2 0.05
rw3 UPPER d3 0.05
rw4 MID d4 0.05
rw5 NODE4 d5 0.05
rw6 s5 RX 0.05
cwant ANT VSS 20f
cwn1 NODE1 VSS 10f
cwn2 UPPER VSS 10f
cwn3 MID VSS 10f
cwn4 NODE4 VSS 10f
cwrx RX VSS 20f
.ends rx_series

* RX shunt device
.subckt rx_shunt RX G F VDD VSS

* 1.5 mm: 1.2 A at V_GS 3.3 V with 0.6 to 1.5 V
xm1 d1 F s1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=15
xrg1 G F VSS sky130_fd_pr__res_high_po w=0.35 l=7.07
xrb1 b1 s1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.06
xpw1 b1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=825 perim=115

* Body tie to the source, on with the gate
* Powered in RX mode, a zap finds the series stack already on: RX rises to
* 2.8 to 3.1 V while this gate reaches only 2.3 to 2.7 V, and the saturated
* shunt's impact-ionisation current lifted its p-well 6 to 13 V through R_B.
* The tie shares the gate, so the p-well still floats at RF in RX mode.
xtie b1 F s1 b1 sky130_fd_pr__nfet_01v8 w=50 nf=10 l=0.15 ad=7.25 as=8.7 pd=2.9 ps=13.48 m=1

* Gate limit, four 15 um units from the gate to the bus
* Powered in TX, the feed's C_k holds VDD when a zap begins and the zap adds
* to it (V_GS 4.4 V at ff_hot). The units hold the gate within about 3.5 V of
* the bus, which the detector's bus paths pull to VSS in a zap; unpowered they
* take about 0.4 V off the gate at ff_hot and none at ss_cold. Gate and bus
* sit at the same level when powered, so the units idle in either mode. They
* share one p-well on the bus, in this deep n-well, which stays still at RF.
xl1 F F l1 G sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=15.6 ps=15.6
xl2 l1 l1 l2 G sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=15.6 ps=15.6
xl3 l2 l2 l3 G sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=15.6 ps=15.6
xl4 l3 l3 G G sky130_fd_pr__nfet_01v8 w=15 l=0.15 ad=4.35 as=4.35 pd=15.6 ps=15.6
xpwl G dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=40

* deep n-well, floating at RF
xsub VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=1600 perim=160
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.35 l=538.5

* estimated wire
* Drain and source straps of the 1.5 mm device in the 1.2 A path
rw1 RX d1 0.05
rw2 s1 VSS 0.05
cwrx RX VSS 10f
.ends rx_shunt

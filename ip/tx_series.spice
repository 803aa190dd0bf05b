* TX series stack
.subckt tx_series ANT TX G DNW VSS

* 0.7 mm: 4.6 ohm stack at ss_hot, small off load on ANT
xm1 ANT g1 n1 b1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=7
xrg1 G g1 DNW sky130_fd_pr__res_high_po w=0.35 l=360.86
xrb1 b1 n1 DNW sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw1 b1 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=385 perim=92

* three deep: about 2 V a pair at ANT = 6 V in a zap
xm2 n1 g2 n2 b2 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=7
xrg2 G g2 DNW sky130_fd_pr__res_high_po w=0.35 l=360.86
xrb2 b2 n2 DNW sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw2 b2 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=385 perim=92

* 360 kohm R_G, scaled from 500 kohm at 0.5 mm so that R_G C_g stays,
* holds the gates near their midpoints through the zap
* A slower R_G leaves this arm on 1 us after an edge to RX at fast devices and
* high passives, where the TX shunt is already on.
xm3 n2 g3 TX b3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=7
xrg3 G g3 DNW sky130_fd_pr__res_high_po w=0.35 l=360.86
xrb3 b3 TX DNW sky130_fd_pr__res_high_po w=0.35 l=53.8
xpw3 b3 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=385 perim=92

* Deep n-well to substrate; the detector biases it
* In a zap the top source sits near 2/3 of ANT, so this well follows the RX stack's.
xsub VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=1609 perim=160

* estimated wire
cwant ANT VSS 10f
cwn1 n1 VSS 5f
cwn2 n2 VSS 5f
cwtx TX VSS 10f
.ends tx_series

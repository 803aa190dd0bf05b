* Zap detector
.subckt detector ANT DS1 DS2 DS3 DS4 DS5 DH VDD VSS

* threshold string, ten unit diodes from ANT to H
* Each p-well ties to its own source, so the string only conducts on reverse
* swings beyond ten junction drops.
xs1 ANT ANT t1 t1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs2 t1 t1 t2 t2 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs3 t2 t2 t3 t3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs4 t3 t3 t4 t4 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs5 t4 t4 t5 t5 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs6 t5 t5 t6 t6 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs7 t6 t6 t7 t7 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs8 t7 t7 t8 t8 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs9 t8 t8 t9 t9 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xs10 t9 t9 H H sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4

* hold node, 10 pF and about 170 kohm
xch H VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrh H VSS VSS sky130_fd_pr__res_high_po w=0.35 l=183

* isolating diodes, p-well at the anode
* Gate k takes tap 2k-1, whose RF swing matches the gate's share of the off
* stack, so the diode sees no TX swing and rectifies none. H feeds only the
* shunt gate, which sits at VDD in TX.
xi1 t1 t1 DS1 t1 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xi2 t3 t3 DS2 t3 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xi3 t5 t5 DS3 t5 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xi4 t7 t7 DS4 t7 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xi5 t9 t9 DS5 t9 sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4
xih H H DH H sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=16 pd=5.8 ps=16.4

* p-well to deep n-well
xws1 t1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws2 t2 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws3 t3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws4 t4 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws5 t5 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws6 t6 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws7 t7 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws8 t8 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws9 t9 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xws10 H dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwi1 t1 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwi2 t3 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwi3 t5 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwi4 t7 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwi5 t9 dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40
xwih H dnw sky130_fd_pr__model__parasitic__diode_pw2dn area=90 perim=40

* deep n-well to substrate and its bias
xsub VSS dnw sky130_fd_pr__model__parasitic__diode_ps2dn area=2160 perim=200
xrdnw VDD dnw VSS sky130_fd_pr__res_high_po w=0.35 l=180
.ends detector

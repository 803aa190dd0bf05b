* Zap detector
.subckt detector ANT F1 F2 F3 F4 F5 FH BSERIES BSHUNT UPPER MID DNW H VDD VSS

* Gate feeds, ANT to each gate: res_high_po, then a DC-blocking MIM
* Each gate settles at ANT x R_G / (R_G + R_k) in a zap; R_k C_g stays
* far below the 10 ns edge, and w R_k C_g >= 5 floats the gate at RF.
* Each C_k is a cap_mim_m3_2 stacked over a cap_mim_m3_1 of the same size, in
* parallel: the met3 plate faces the gate, away from ANT, and the stack halves
* it per pF. Its 0.6% of the m3_1 half to VSS is drawn explicitly.
* (R_G + R_k) C_k sets both the sag over the pulse and the settling after a
* select edge, 0.5 us on every gate: 1 us after an edge
* the gates are under V_T in TX and near VDD in RX at the slow corners.
* Every resistor here with an end that a zap lifts sits over the deep n-well,
* its body, which stays within 3.6 V of both ends.
* Upper gates swing near ANT in TX, so a low R_k costs little there:
* 0.5, 0.7 and 1 kohm give 2 to 4 ns edges and w R_k C_g,off of 7 to 12.
xrk1 ANT k1 DNW sky130_fd_pr__res_high_po w=1.41 l=0.96
xck1 k1 F1 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xck1s F1 k1 sky130_fd_pr__cap_mim_m3_2 w=54.8 l=54.8
cpk1 F1 VSS 36f
xrk2 ANT k2 DNW sky130_fd_pr__res_high_po w=1.41 l=1.83
xck2 k2 F2 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xck2s F2 k2 sky130_fd_pr__cap_mim_m3_2 w=54.8 l=54.8
cpk2 F2 VSS 36f
xrk3 ANT k3 DNW sky130_fd_pr__res_high_po w=1.41 l=3.13
xck3 k3 F3 sky130_fd_pr__cap_mim_m3_1 w=54.8 l=54.8
xck3s F3 k3 sky130_fd_pr__cap_mim_m3_2 w=54.8 l=54.8
cpk3 F3 VSS 36f
* 2 kohm into 20 kohm: 0.91 of ANT
xrk4 ANT k4 DNW sky130_fd_pr__res_high_po w=1.41 l=7.48
xck4 k4 F4 sky130_fd_pr__cap_mim_m3_1 w=74.2 l=74.2
xck4s F4 k4 sky130_fd_pr__cap_mim_m3_2 w=74.2 l=74.2
cpk4 F4 VSS 66f
* 2.2 kohm into 10 kohm: 0.82 of ANT
xrk5 ANT k5 DNW sky130_fd_pr__res_high_po w=1.41 l=8.35
xck5 k5 F5 sky130_fd_pr__cap_mim_m3_1 w=99.7 l=99.7
xck5s F5 k5 sky130_fd_pr__cap_mim_m3_2 w=99.7 l=99.7
cpk5 F5 VSS 120f
* Shunt feed, 4.7 kohm into 8 kohm: 0.63 of ANT, which the shunt's gate limit
* holds under about 3.5 V
xrkh ANT kh DNW sky130_fd_pr__res_high_po w=1.41 l=19.2
xckh kh FH sky130_fd_pr__cap_mim_m3_1 w=99.7 l=99.7
xckhs FH kh sky130_fd_pr__cap_mim_m3_2 w=99.7 l=99.7
cpkh FH VSS 120f

* Shunt gate follower, fast turn-on in the first nanoseconds
* Before the shunt conducts, ANT rises 6.6 V a nanosecond on the pulser's
* 50 ohm. The follower charges the shunt gate through 80 um from node 2 of
* the stack, which rises with ANT but keeps its V_DS under 3.6 V. It is off
* powered: the shunt gate sits at VDD in TX and the follower's own gate
* ripple stays under 0.6 V. 10 kohm into 10 kohm: half of ANT within 1.1 ns,
* which keeps its gate under 3.6 V.
* Node 2 swings below the shunt gate in TX; the diode keeps the follower
* from conducting backwards and pumping the shunt gate down. Each p-well sits
* on its device's lower end in normal use, the diode's on node 2 and the
* follower's on its supply node, so that no junction is forward-biased when
* the shunt gate sits at VDD.
xsupply UPPER UPPER fd UPPER sky130_fd_pr__nfet_01v8 w=40 nf=8 l=0.15 ad=5.8 as=7.25 pd=2.32 ps=12.9 m=1
xwsupply UPPER DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=60 perim=32
xbleed fd VSS DNW sky130_fd_pr__res_high_po w=0.35 l=1004
xfollow fd pf FH fd sky130_fd_pr__nfet_01v8 w=80 nf=16 l=0.15 ad=11.6 as=13.05 pd=4.64 ps=15.22 m=1
xwfollow fd DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=110 perim=50
xrpf ANT kf DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xcpf kf pf sky130_fd_pr__cap_mim_m3_1 w=79 l=79
cpkf pf VSS 75f
xrqf pf VSS DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xcqf pf VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* Bus paths to VSS, on only in a zap
* Each bus takes 0.2 to 1 mA from the feeds through R_G; 50 um holds it
* under 0.05 V on the plateau. It peaks near 0.3 V in the edge, before P rises.
* Powered in TX, the shunt bus sits at VDD behind its 1 kohm select resistor
* when a zap begins; 100 um pulls it down within the edge, so that the shunt
* gate's limit acts from the bus.
xpseries BSERIES p VSS VSS sky130_fd_pr__nfet_01v8 w=50 nf=10 l=0.15 ad=7.25 as=8.7 pd=2.9 ps=13.48 m=1
xpshunt BSHUNT p VSS VSS sky130_fd_pr__nfet_01v8 w=100 nf=20 l=0.15 ad=14.5 as=15.95 pd=5.8 ps=16.38 m=1
xhseries BSERIES H VSS VSS sky130_fd_pr__nfet_01v8 w=50 nf=10 l=0.15 ad=7.25 as=8.7 pd=2.9 ps=13.48 m=1
xhshunt BSHUNT H VSS VSS sky130_fd_pr__nfet_01v8 w=20 nf=4 l=0.15 ad=2.9 as=4.35 pd=1.16 ps=11.74 m=1

* Fast path gate, a band-pass feed
* 10 kohm into 10 kohm gives half of ANT within 5 ns; 1 pF at the gate
* holds the 0.9 GHz ripple to about 1/60 of ANT.
xrp ANT kp DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xcp kp p sky130_fd_pr__cap_mim_m3_1 w=80 l=80
cpkp p VSS 75f
xrq p VSS DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xcq p VSS sky130_fd_pr__cap_mim_m3_1 w=21 l=21

* Hold charge from the fast path's gate
* P reaches about 0.4 of ANT in a zap at every corner and carries only 50 mV
* of ripple in TX, so this diode charges H in a zap and never in TX; after the
* pulse P falls below H and the diode blocks. Its p-well sits on P, and the
* string's last unit's on t6, so that no p-well junction drains H once P and
* t6 fall below it.
xdp p p H p sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58

* Threshold string, seven 5 um units from ANT to H
* At 1 uA a unit drops 0.48 V at ff_hot (kit table). The upper three units
* take their p-wells from tap 4, which keeps every string p-well within a
* junction of the deep n-well in a zap.
* Feed it through a 10 ns low-pass, 20 kohm into 0.5 pF
* The TX swing then stays off the string's junctions and p-wells (about 55 mV
* left at 0.9 GHz and 20 dBm), while a zap lasts ten time constants; 20 kohm
* on ANT costs 0.01 dB. The 0.5 pF is two 1 pF MIMs in series, so that each
* holds half of a zap.
xrs ANT stringtop DNW sky130_fd_pr__res_high_po w=0.35 l=19.1
xcs1 stringtop stringmid sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
cps1 stringmid VSS 6f
xcs2 stringmid VSS sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xbleeds stringmid VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1004
xs1 stringtop stringtop t1 t4 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs2 t1 t1 t2 t4 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs3 t2 t2 t3 t4 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs4 t3 t3 t4 t5 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs5 t4 t4 t5 t6 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs6 t5 t5 t6 t6 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58
xs7 t6 t6 H t6 sky130_fd_pr__nfet_01v8 w=5 l=0.15 ad=1.45 as=1.45 pd=5.58 ps=5.58

* Hold node: 10 pF and 200 kohm, 2 us
xch H VSS sky130_fd_pr__cap_mim_m3_1 w=70 l=70
xrh H VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200

* Hold the string's p-wells on H at RF
* The shared deep n-well carries about 0.2 of ANT's swing in TX; through
* their well diodes the p-wells would follow it while the filtered string
* sits still, 0.6 V of forward bias at 20 dBm. Each MIM is ten times its
* well diode.
xca4 t4 H sky130_fd_pr__cap_mim_m3_1 w=17 l=17
cpa4 H VSS 4f
xca5 t5 H sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cpa5 H VSS 1f
xca6 t6 H sky130_fd_pr__cap_mim_m3_1 w=13 l=13
cpa6 H VSS 2f

* String p-wells to the shared deep n-well
xws4 t4 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=160 perim=52
xws5 t5 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26
xws6 t6 DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=80 perim=40
xwdp p DNW sky130_fd_pr__model__parasitic__diode_pw2dn area=40 perim=26

* Deep n-well bias: VDD when powered, 0.55 of ANT in a zap
* 10 kohm into 12 kohm through two 50 pF MIMs
* The band-pass feed lifts the wells of the RX series stack, the feeds and the
* string with the stack's upper p-wells; the DC stays on VDD through 1 Mohm.
xrd ANT kd DNW sky130_fd_pr__res_high_po w=0.35 l=9.08
xcd kd DNW sky130_fd_pr__cap_mim_m3_1 w=158 l=158
cpkd DNW VSS 300f
xrx DNW kx DNW sky130_fd_pr__res_high_po w=0.35 l=11.1
xcx kx VSS sky130_fd_pr__cap_mim_m3_1 w=158 l=158
xrdnw VDD DNW DNW sky130_fd_pr__res_high_po w=0.35 l=1000
xsub VSS DNW sky130_fd_pr__model__parasitic__diode_ps2dn area=3000 perim=250

* Deep n-well limit, two 40 um units to VDD
* Powered, the bias feed's MIMs hold VDD on the deep n-well when a zap begins
* and the zap adds 0.55 of ANT, 5.4 V to substrate at ff_hot. The units hold it
* to about 3.5 V. They idle at VDD when powered, and 1 kohm into 4 pF keeps the
* well's RF off their junctions; it costs 0.03 dB of RX loss on the on stack's
* chain capacitance, 0.5 kohm cost 0.11 dB. Their p-well sits on VDD, in a deep
* n-well of its own on VDD. Unpowered, they charge the floating VDD to about
* 2.5 V, which powers the select drivers with their inputs low.
xrdl DNW dl DNW sky130_fd_pr__res_high_po w=1.41 l=3.13
xcdl dl VDD sky130_fd_pr__cap_mim_m3_1 w=44.7 l=44.7
cpdl VDD VSS 25f
xdl1 dl dl dl1 VDD sky130_fd_pr__nfet_01v8 w=40 nf=8 l=0.15 ad=11.6 as=11.6 pd=44.6 ps=44.6
xdl2 dl1 dl1 VDD VDD sky130_fd_pr__nfet_01v8 w=40 nf=8 l=0.15 ad=11.6 as=11.6 pd=44.6 ps=44.6
xsubdl VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=200 perim=60

* estimated wire
cwh H VSS 10f
cwstring stringtop VSS 5f
cwp p VSS 10f
.ends detector

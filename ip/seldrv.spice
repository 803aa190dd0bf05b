* Select driver
.subckt seldrv IN SERIES SHUNT VDD VSS

* buffer
xn1 mid IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1 mid IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 out mid VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 out mid VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* select resistors, 1 kohm each
* The RX buses carry up to 130 pF of feed capacitance behind the gate
* resistors, so R_sel times the bus stays near 0.1 us.
xrseries out SERIES VSS sky130_fd_pr__res_high_po w=1.41 l=3.13
xrshunt out SHUNT VSS sky130_fd_pr__res_high_po w=1.41 l=3.13

* bus decoupling, 4 pF each
xcseries SERIES VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
xcshunt SHUNT VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44
.ends seldrv

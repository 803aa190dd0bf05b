* Antenna match
.subckt ant_match ANT VSS

* Kit spiral from ANT, 5.8 nH with about 3.5 ohm
* It sits between the two modes' resonances: about 2.7 pF in RX mode and
* 1.3 pF in TX mode resonate at 1.3 and 1.9 GHz.
xspiral ANT cold centre VSS sky130_fd_pr__ind_05_125

* Two 100 pF blocking MIMs in series at the cold end
* They block DC and split a 6 V zap into about 3 V each; at 0.9 GHz
* their 3.5 ohm takes about a tenth of the spiral's reactance.
xblock1 cold middle sky130_fd_pr__cap_mim_m3_1 w=224 l=224
cpblock1 middle VSS 600f
xblock2 middle VSS sky130_fd_pr__cap_mim_m3_1 w=224 l=224
* DC path for the node between them
xbleed middle VSS VSS sky130_fd_pr__res_high_po w=0.35 l=1004

* estimated wire
cwcold cold VSS 20f
.ends ant_match

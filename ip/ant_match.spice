* Antenna match
.subckt ant_match ANT VSS

* Kit spiral from ANT, 9.9 nH with about 4 ohm
* It sits between the two modes' resonances at 0.9 GHz and 1.8 GHz; the
* 5.8 nH spiral sat below both and left the TX path 2.7 to 3.1 dB of loss
* at 0.9 GHz.
xspiral ANT cold centre VSS sky130_fd_pr__ind_05_220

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

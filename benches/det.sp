riesel-guard detector threshold
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc
.include $ROOT/benches/wells_string.inc

* Converged tolerance for the means behind the gate resistors (design notes, "Gate means
* that were the integrator's"): Newton's tolerance a thousand times tighter than the
* default, the time step's error control as at the default, so the 30 ps largest step sets
* the step
.options reltol=1e-6 trtol=7000

* TX tone: staircase envelope times a sine; node frequency holds the tone in GHz
* Each tone starts at 20 dBm, the margin's level, and climbs in five steps of 1.2 us to an ANT
* peak above the specification's 6 V at every corner: 20, 24, 27, 29 and 30 dBm available
* (open-circuit peaks) at 0.9 GHz, where the switch compresses (28.7 dBm gave 6.0 V at tt), and
* 20, 24, 26, 27 and 28 dBm at 1.8 GHz. The fourth step of each lands near 6 V (5.8 to 6.2 V
* over the corners), the fifth above it.
* A step moves the RX gates with the feeds' 0.5 us; the post script takes each node's mean over
* three 0.25 us windows at the end of a step and extrapolates a node still moving geometrically
* to its final value; where a bracketing step is neither flat nor converging, the threshold lies
* between the step below and that step, and the post script says so.
* A node that already rose 20 mV at or next to the lowest step makes the threshold a ceiling:
* that step's ANT peak, or a lower crossing of another node. If a transient stops early, the post
* script keeps the steps already completed.
vdd vdd 0 {vdd}
vfrequency frequency 0 0.9
venvelope1 envelope1 0 pwl(0 6.32456 1200n 6.32456 1201n 10.02374 2400n 10.02374
+ 2401n 14.15892 3600n 14.15892 3601n 17.82502 4800n 17.82502
+ 4801n 20.00000 6000n 20.00000)
venvelope2 envelope2 0 pwl(0 6.32456 1200n 6.32456 1201n 10.02374 2400n 10.02374
+ 2401n 12.61915 3600n 12.61915 3601n 14.15892 4800n 14.15892
+ 4801n 15.88656 6000n 15.88656)
benvelope envelope 0 v = v(frequency) < 1.35 ? v(envelope1) : v(envelope2)
bsource tone 0 v = v(envelope) * sin(2 * 3.141592653589793e9 * v(frequency) * time)

* Ports through 50 ohm and pads
rtx tone tx 50
ctx tx 0 100f
rant ant 0 50
cant ant 0 100f
rrx rx 0 50
crx rx 0 100f

* TX mode select
vtxen txens 0 {vdd}
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 0
rrxen rxens rxen 50
crxen rxen 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

* Spare string for its drop, fed with a forced current
* Its supply and deep n-well float so that no well carries the current; its hold
* node sits on a 0 V source, which sinks the string's current.
istring 0 stringin dc 0
vstring stringin string 0
xstring string stap1 stap2 stap3 stap4 stap5 stap6 stap7 stap8 stap9 stap10 sbias sdh sbias 0 detector
rstap6 stap6 0 1g
rstap7 stap7 0 1g
rstap8 stap8 0 1g
rstap9 stap9 0 1g
rstap10 stap10 0 1g
vsdh sdh 0 0
rstap1 stap1 0 1g
rstap2 stap2 0 1g
rstap3 stap3 0 1g
rstap4 stap4 0 1g
rstap5 stap5 0 1g
rsbias sbias 0 1g

.control
set num_threads=1

* Measure the string at the threshold and the charging current
alter istring dc = 2u
op
write det_string_2ua.raw v(string) v(sdh) i(vstring) v(stap1) v(stap2) v(stap3) v(stap4) v(stap5) v(stap6) v(stap7) v(stap8) v(stap9) v(stap10) v(sbias)
alter istring dc = 5m
op
write det_string_5ma.raw v(string) v(sdh) i(vstring) v(stap1) v(stap2) v(stap3) v(stap4) v(stap5) v(stap6) v(stap7) v(stap8) v(stap9) v(stap10) v(sbias)
alter istring dc = 0
destroy all

* Step the tone at 0.9 GHz, then at 1.8 GHz
echo "det: reltol $reltol, trtol $trtol"
save v(ant) v(envelope) v(xdut.grx_series) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) v(xdut.xcore.f5) v(xdut.xcore.fh) v(xdut.xcore.hold) @r.xdut.xcore.xrxseries.xrg1.rbody[i]
tran 30p 6u 0 30p
write det_0g9.raw v(ant) v(envelope) v(xdut.grx_series) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) v(xdut.xcore.f5) v(xdut.xcore.fh) v(xdut.xcore.hold) @r.xdut.xcore.xrxseries.xrg1.rbody[i]
destroy all
alter vfrequency dc = 1.8
tran 30p 6u 0 30p
write det_1g8.raw v(ant) v(envelope) v(xdut.grx_series) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) v(xdut.xcore.f5) v(xdut.xcore.fh) v(xdut.xcore.hold) @r.xdut.xcore.xrxseries.xrg1.rbody[i]
destroy all
delete all

* Repeat the 1.8 GHz step at 20 dBm, every node over its last 300 ns
save all
tran 30p 1.2u 0.9u 30p
write det_junctions.raw
.endc
.end

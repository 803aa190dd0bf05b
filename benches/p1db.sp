riesel-guard TX input compression at 0.9 GHz
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Converged tolerance for the means behind the gate resistors (design notes, "Gate means
* that were the integrator's"): Newton's tolerance a thousand times tighter than the
* default, the time step's error control as at the default, so the 30 ps largest step sets
* the step
.options reltol=1e-6 trtol=7000

vdd vdd 0 {vdd}

* Staircase: 0, 20, 22, 24 dBm available, 1.2 us a step after 100 ns
* Each source adds the next step in phase, since every delay is whole periods.
* A step spans about two and a half time constants of the gate feeds (0.5 us).
* H drives only the zap-only bus paths, so its own 2 us is not waited for; the
* post script prints what still moves at each step's end.
vstep0 tone1 0 sin(0 0.6325 0.9e9)
vstep1 tone2 tone1 sin(0 5.6921 0.9e9 100n)
vstep2 tone3 tone2 sin(0 1.6376 0.9e9 1.3u)
vstep3 tone tone3 sin(0 2.0616 0.9e9 2.5u)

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

.control
set num_threads=1
echo "p1db: reltol $reltol, trtol $trtol"

* Run the staircase
save v(ant) v(tx) v(tone) v(xdut.grx_series) v(xdut.gtx_shunt) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) v(xdut.xcore.f5) v(xdut.xcore.fh) v(xdut.xcore.hold) @r.xdut.xcore.xrxseries.xrg1.rbody[i]
tran 30p 3.7u 0 30p
write p1db.raw v(ant) v(tx) v(tone) v(xdut.grx_series) v(xdut.gtx_shunt) v(xdut.xcore.f1) v(xdut.xcore.f2) v(xdut.xcore.f3) v(xdut.xcore.f4) v(xdut.xcore.f5) v(xdut.xcore.fh) v(xdut.xcore.hold) @r.xdut.xcore.xrxseries.xrg1.rbody[i]
destroy all
delete all

* Repeat it to the 20 dBm step's end, every node over the last 300 ns
save all
tran 30p 1.3u 1.0u 30p
write p1db_junctions.raw
.endc
.end

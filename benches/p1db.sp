riesel-guard TX input compression at 0.9 GHz
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Staircase of open-circuit peaks: 0, 16, 18, 20, 22, 24 dBm available
.param f0=0.9e9
vdd vdd 0 {vdd}
venv env 0 pwl(0 0.6325 100n 0.6325 101n 3.9905 3300n 3.9905 3301n 5.0238 6500n 5.0238
+ 6501n 6.3246 9700n 6.3246 9701n 7.9621 12900n 7.9621 12901n 10.0237 16100n 10.0237)
bsource tone 0 v = v(env) * sin(2 * 3.141592653589793 * f0 * time)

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
save v(ant) v(tx) v(tone) v(xdut.grx_series) v(xdut.gtx_shunt) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.fh) v(xdut.xdetector.h)
tran 25p 16.1u 0 25p
write p1db.raw v(ant) v(tx) v(tone) v(xdut.grx_series) v(xdut.gtx_shunt) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5) v(xdut.fh) v(xdut.xdetector.h)
.endc
.end

riesel-guard supply current in TX, RX and isolation modes
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Select sequence: TX, RX, isolation, 12 us each, 2 ns edges
* The gate feeds' MIMs recharge with about 0.5 us after an edge, so each
* state runs over twenty of those before its last microsecond is read.
vdd vdd 0 {vdd}
vtxen txens 0 pwl(0 {vdd} 12u {vdd} 12.002u 0)
vrxen rxens 0 pwl(0 0 12u 0 12.002u {vdd} 24u {vdd} 24.002u 0)
rtxen txens txen 50
ctxen txen 0 100f
rrxen rxens rxen 50
crxen rxen 0 100f

* Ports terminated, no signal
rant ant 0 50
cant ant 0 100f
rtx tx 0 50
ctx tx 0 100f
rrx rx 0 50
crx rx 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1
save i(vdd)
tran 1n 36u 0 5n
write idd.raw i(vdd)
.endc
.end

riesel-guard mode change TX to RX to TX
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Tones: 1.8 GHz from TX, 1.825 GHz from ANT, 0 dBm available each
vdd vdd 0 {vdd}
vtone txtone 0 sin(0 0.6325 1.8e9)
rtx txtone tx 50
ctx tx 0 100f
vant anttone 0 sin(0 0.6325 1.825e9)
rant anttone ant 50
cant ant 0 100f
rrx rx 0 50
crx rx 0 100f

* Select: TX, RX from 10 ns, TX from 1.06 us, 2 ns edges
vtxen txens 0 pwl(0 {vdd} 10n {vdd} 12n 0 1.06u 0 1.062u {vdd})
vrxen rxens 0 pwl(0 0 10n 0 12n {vdd} 1.06u {vdd} 1.062u 0)
rtxen txens txen 50
ctxen txen 0 100f
rrxen rxens rxen 50
crxen rxen 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1
save v(ant) v(tx) v(rx) v(txtone) v(anttone)
tran 30p 2.11u 0 30p
write mode.raw v(ant) v(tx) v(rx) v(txtone) v(anttone)
.endc
.end

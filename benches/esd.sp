riesel-guard antenna zap
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Zap: a 50 ohm pulser, 10 ns edges, 100 ns plateau from 10 ns
* The source is a transmission-line pulser as its Norton equivalent: 1.32 A
* in parallel with 50 ohm, which drives 1.2 A into the specification's 6 V.
* A higher antenna takes a little less current, a lower one a little more.
izap 0 ant pwl(0 0 10n 0 20n 1.32 120n 1.32 130n 0)
rzap ant 0 50
cant ant 0 100f

* Float every other pin on its pad
* The 1 Gohm resistors only give the pads a DC path.
ctx tx 0 100f
crx rx 0 100f
ctxen txen 0 100f
crxen rxen 0 100f
cvdd vdd 0 100f
rtx tx 0 1g
rrx rx 0 1g
rtxen txen 0 1g
rrxen rxen 0 1g
rvdd vdd 0 1g

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1
save all
* Run 5.2 us past the pulse's end; 0.2 ns steps at most
tran 0.01n 5.33u 0 0.2n
write esd.raw
.endc
.end

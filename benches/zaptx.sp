riesel-guard antenna zap, powered in TX mode
.include $ROOT/ip/riesel_guard.spice
.include $ROOT/benches/wells.inc

* Supply: {vdd} through 2 ohm, with 1 nF of decoupling on the VDD pad
vsupply supply 0 {vdd}
rsupply supply vdd 2
cdecouple vdd 0 1n
cvdd vdd 0 100f

* TX mode select through 50 ohm and pads; txmode=0 selects RX mode (make zaprx)
.param txmode=1
vtxen txens 0 {vdd * txmode}
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 {vdd * (1 - txmode)}
rrxen rxens rxen 50
crxen rxen 0 100f

* TX and RX ports on 50 ohm and pads
rtx tx 0 50
ctx tx 0 100f
rrx rx 0 50
crx rx 0 100f

* Zap: the esd bench's 50 ohm pulser, 10 ns edges, 100 ns plateau from 10 ns
* The operating point holds the settled TX mode, so every feed's C_k starts
* charged as it sits after a long TX burst.
izap 0 ant pwl(0 0 10n 0 20n 1.32 120n 1.32 130n 0)
rzap ant 0 50
cant ant 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1
save all
* Run 1.87 us past the pulse's end, through the feeds' recovery; 0.2 ns steps at most
tran 0.01n 2u 0 0.2n
write zaptx.raw
.endc
.end

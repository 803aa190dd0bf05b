riesel-guard S-parameters in TX and RX modes
.include $ROOT/ip/riesel_guard.spice

* Well diodes as the transient benches take them
* ngspice gives the kit's pw2dn and ps2dn cards a series resistance near
* 1e-12 ohm, whose stamp leaves a spurious 2^-13 S across each junction in AC.
* wells.inc sets it to zero, as in the nf bench.
.include $ROOT/benches/wells.inc

* Supply and select pins
vdd vdd 0 {vdd}
vtxen txens 0 {vdd}
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 0
rrxen rxens rxen 50
crxen rxen 0 100f

* Ports through 50 ohm and pads
vant antsrc 0 dc 0 ac 0
rant antsrc ant 50
cant ant 0 100f
vtx txsrc 0 dc 0 ac 0
rtx txsrc tx 50
ctx tx 0 100f
vrx rxsrc 0 dc 0 ac 0
rrx rxsrc rx 50
crx rx 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1

* Read the supply for the select pins
op
let high = v(vdd)
set high = "$&high"

* Sweep 0.5 to 3 GHz in 0.1 GHz steps
* Run TX mode, ANT excited
alter @vtxen[dc] = $high
alter @vrxen[dc] = 0
alter @vant[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_tx_ant.raw v(ant) v(tx) v(rx)

* Run TX mode, TX excited
alter @vant[acmag] = 0
alter @vtx[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_tx_tx.raw v(ant) v(tx) v(rx)

* Run TX mode, RX excited
alter @vtx[acmag] = 0
alter @vrx[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_tx_rx.raw v(ant) v(tx) v(rx)

* Run RX mode, ANT excited
alter @vtxen[dc] = 0
alter @vrxen[dc] = $high
alter @vrx[acmag] = 0
alter @vant[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_rx_ant.raw v(ant) v(tx) v(rx)

* Run RX mode, TX excited
alter @vant[acmag] = 0
alter @vtx[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_rx_tx.raw v(ant) v(tx) v(rx)

* Run RX mode, RX excited
alter @vtx[acmag] = 0
alter @vrx[acmag] = 1
ac lin 26 0.5e9 3e9
write sp_rx_rx.raw v(ant) v(tx) v(rx)

.endc
.end

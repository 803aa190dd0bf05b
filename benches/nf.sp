riesel-guard RX noise figure at 1.8 GHz
.include $ROOT/ip/riesel_guard.spice

* Well diodes as the transient benches take them
* ngspice gives the kit's pw2dn and ps2dn cards a series resistance near
* 1e-12 ohm, whose stamp leaves a spurious 2^-13 S across each junction in AC
* that makes no noise. wells.inc sets it to zero; its sidewall settings move
* these figures by under 0.001 dB.
.include $ROOT/benches/wells.inc

* Supply and RX mode select
vdd vdd 0 {vdd}
vtxen txens 0 0
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 {vdd}
rrxen rxens rxen 50
crxen rxen 0 100f

* Ports at the circuit temperature, noiseless RX load
* The arithmetic below refers the ports to 290 K. An instance temp= is not
* used: ngspice 45 makes a resistor given temp=X as noisy as at X + 27 C.
vant antsrc 0 dc 0 ac 1
rant antsrc ant 50
cant ant 0 100f
vtx txsrc 0 dc 0 ac 0
rtx txsrc tx 50
ctx tx 0 100f
vrx rxsrc 0 dc 0 ac 0
rrx rxsrc rx 50 noisy=0
crx rx 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

* Keep KLU off, it breaks .noise
.options sparse

.control
set num_threads=1
set sqrnoise
noise v(rx) vant lin 1 1.8e9 1.8e9 1
setplot noise1
write nf_noise.raw onoise_spectrum inoise_spectrum onoise_rant onoise_rtx

* Take the ports' temperature from the source's own noise
let gain = onoise_spectrum / inoise_spectrum
let port_temp = onoise_rant / (gain * 4 * 1.380649e-23 * 50)

* Refer both ports to 290 K, then to the source's share
let scale = 290 / port_temp
let ports = onoise_rant + onoise_rtx
let factor = (onoise_spectrum - (1 - scale) * ports) / (scale * onoise_rant)
let rx_nf_1g8_db = 10 * log10(factor)

* Check that the poly gate resistors make noise
let gate_noise = onoise_r.xdut.xrxseries.xrg5.rbody + onoise_r.xdut.xrxshunt.xrg1.rbody
let gate_noise_share = gate_noise / onoise_spectrum
if gate_noise_share > 0
  echo "rx_nf_1g8_db = $&rx_nf_1g8_db"
  echo "gate_noise_share = $&gate_noise_share"
end

* Run ANT excited, then RX excited, for the available gain
ac lin 1 1.8e9 1.8e9
write nf_ant.raw v(ant) v(rx)
alter @vant[acmag] = 0
alter @vrx[acmag] = 1
ac lin 1 1.8e9 1.8e9
write nf_rx.raw v(ant) v(rx)
.endc
.end

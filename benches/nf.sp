riesel-guard RX noise figure at 1.8 GHz
.include $ROOT/ip/riesel_guard.spice

* Supply and RX mode select
vdd vdd 0 {vdd}
vtxen txens 0 0
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 {vdd}
rrxen rxens rxen 50
crxen rxen 0 100f

* Source at 290 K and noiseless RX load; TX terminated at 290 K
vant antsrc 0 dc 0 ac 1
rant antsrc ant 50 temp=16.85
cant ant 0 100f
rtx tx 0 50 temp=16.85
ctx tx 0 100f
rrx rx 0 50 noisy=0
crx rx 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

* Keep KLU off, it breaks .noise
.options sparse

.control
set num_threads=1
set sqrnoise
noise v(rx) vant lin 1 1.8e9 1.8e9 1
setplot noise1

* Refer the output noise to the source's own share
let factor = onoise_spectrum / onoise_rant
let rx_nf_1g8_db = 10 * log10(factor)

* Check that the poly gate resistors make noise
let gate_noise = onoise_r.xdut.xrxseries.xrg5.rbody + onoise_r.xdut.xrxshunt.xrg1.rbody
let gate_noise_share = gate_noise / onoise_spectrum
if gate_noise_share > 0
  echo "rx_nf_1g8_db = $&rx_nf_1g8_db"
  echo "gate_noise_share = $&gate_noise_share"
end
.endc
.end

riesel-guard RX core noise figure at 1.8 GHz
* The drawn RX core alone in RX mode: series gate bus at VDD, shunt gate bus at 0 V.
* ZDNW takes its bias from the core's own resistor to VDD.

* Supply and gate buses
vdd vdd 0 {vdd}
vgseries gseries 0 {vdd}
vgshunt gshunt 0 0

* Source at 290 K and noiseless RX load, each port with its 100 fF pad
vant antsrc 0 dc 0 ac 1
rant antsrc ant 50 temp=16.85
cant ant 0 100f
rrx rx 0 50 noisy=0
crx rx 0 100f

xdut ant rx gseries gshunt zdnw vdd 0 rx_core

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

* Print only a figure that a passive network can give
if factor > 1
  echo "rx_nf_1g8_db = $&rx_nf_1g8_db"
else
  echo "core: noise factor $&factor is not above 1"
end
.endc
.end

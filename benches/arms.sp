riesel-guard switch arms one at a time
* Each TX arm sits alone with its gate bus held from {vdd} or 0 through a select-like 10 kohm;
* the RX core, with its feeds and detector, takes its buses straight from {vdd} or 0.
* Every deep n-well sits on {vdd}.
* Common-mode drive of both RF ends gives an arm's shunt capacitance to VSS.

* Well diodes as the transient benches take them, for each block below
* ngspice gives the kit's pw2dn and ps2dn cards a series resistance near
* 1e-12 ohm, whose stamp leaves a spurious 2^-13 S across each junction in AC.
.include $ROOT/benches/wells_arms.inc

vdd vdd 0 {vdd}
von bon 0 {vdd}
voff boff 0 0

* RX core in RX mode, both ends driven together
* The core carries the series stack, the off shunt and the detector's feeds.
xrxs ra rb bon boff vdd vdd 0 rx_core
vra ra 0 dc 0 ac 1
vrb rb 0 dc 0 ac 1

* RX core in RX mode, through resistance
xrxr rc 0 bon boff vdd vdd 0 rx_core
vrc rc 0 dc 0 ac 1

* RX core in TX mode, RX end driven: the on shunt
xrsh ant0 rd boff bon vdd vdd 0 rx_core
vant0 ant0 0 dc 0 ac 0
vrd rd 0 dc 0 ac 1

* Off TX series stack, TX end grounded
xtxs te 0 gte vdd 0 tx_series
rgte boff gte 10k
vte te 0 dc 0 ac 1

* On TX series stack, through resistance
xtxr tf 0 gtf vdd 0 tx_series
rgtf bon gtf 10k
vtf tf 0 dc 0 ac 1

* Off TX shunt stack
xtsh tg gtg vdd 0 tx_shunt
rgtg boff gtg 10k
vtg tg 0 dc 0 ac 1

* On TX shunt, through resistance
xtshon ti gti vdd 0 tx_shunt
rgti bon gti 10k
vti ti 0 dc 0 ac 1

.control
set num_threads=1
ac lin 10 0.9e9 1.8e9

* Read 1.8 GHz, index 9
let w = 2 * pi * frequency
let c_rx_core_on_ff = real(1e15 * imag(-i(vra) - i(vrb))[9] / w[9])
let r_rx_series_on = real(1 / -i(vrc))[9]
let g_rx_core_on_us = real(1e6 * real(-i(vra) - i(vrb))[9])
let c_tx_series_off_ff = real(1e15 * imag(-i(vte))[9] / w[9])
let r_tx_series_on = real(1 / -i(vtf))[9]
let c_tx_shunt_off_ff = real(1e15 * imag(-i(vtg))[9] / w[9])
let r_rx_shunt_on = real(1 / -i(vrd))[9]
let r_tx_shunt_on = real(1 / -i(vti))[9]

* Print the figures
echo "c_rx_core_on_ff = $&c_rx_core_on_ff"
echo "r_rx_series_on = $&r_rx_series_on"
echo "g_rx_core_on_us = $&g_rx_core_on_us"
echo "c_tx_series_off_ff = $&c_tx_series_off_ff"
echo "r_tx_series_on = $&r_tx_series_on"
echo "c_tx_shunt_off_ff = $&c_tx_shunt_off_ff"
echo "r_rx_shunt_on = $&r_rx_shunt_on"
echo "r_tx_shunt_on = $&r_tx_shunt_on"
.endc
.end

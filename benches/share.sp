riesel-guard off-stack voltage division in TX mode
.include $ROOT/ip/riesel_guard.spice

* Well diodes as the transient benches take them
* ngspice gives the kit's pw2dn and ps2dn cards a series resistance near
* 1e-12 ohm, whose stamp leaves a spurious 2^-13 S across each junction in AC.
* wells.inc sets it to zero, as in the nf bench.
.include $ROOT/benches/wells.inc

* Supply and TX mode select
vdd vdd 0 {vdd}
vtxen txens 0 {vdd}
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 0
rrxen rxens rxen 50
crxen rxen 0 100f

* Ports through 50 ohm and pads, TX driven
rant ant 0 50
cant ant 0 100f
vtx txsrc 0 dc 0 ac 1
rtx txsrc tx 50
ctx tx 0 100f
rrx rx 0 50
crx rx 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

.control
set num_threads=1
ac lin 10 0.9e9 1.8e9

* Scale the gate figures to 3.1 V peak at ANT and 3.16 V at TX; index 0 is 0.9 GHz
let ant_scale = 3.1 / mag(v(ant))[0]
let tx_scale = 3.16 / mag(v(tx))[0]

* Divide the RX series stack
let rx_swing = mag(v(ant) - v(rx))[0]
let rx_share_1 = mag(v(ant) - v(xdut.xcore.node1))[0] / rx_swing
let rx_gate_1_v = ant_scale * mag(v(xdut.xcore.f1) - (v(ant) + v(xdut.xcore.node1)) / 2)[0]
let rx_share_2 = mag(v(xdut.xcore.node1) - v(xdut.xcore.upper))[0] / rx_swing
let rx_gate_2_v = ant_scale * mag(v(xdut.xcore.f2) - (v(xdut.xcore.node1) + v(xdut.xcore.upper)) / 2)[0]
let rx_share_3 = mag(v(xdut.xcore.upper) - v(xdut.xcore.mid))[0] / rx_swing
let rx_gate_3_v = ant_scale * mag(v(xdut.xcore.f3) - (v(xdut.xcore.upper) + v(xdut.xcore.mid)) / 2)[0]
let rx_share_4 = mag(v(xdut.xcore.mid) - v(xdut.xcore.node4))[0] / rx_swing
let rx_gate_4_v = ant_scale * mag(v(xdut.xcore.f4) - (v(xdut.xcore.mid) + v(xdut.xcore.node4)) / 2)[0]
let rx_share_5 = mag(v(xdut.xcore.node4) - v(rx))[0] / rx_swing
let rx_gate_5_v = ant_scale * mag(v(xdut.xcore.f5) - (v(xdut.xcore.node4) + v(rx)) / 2)[0]
let rx_share_max = rx_share_1
let rx_gate_max_v = rx_gate_1_v
if rx_share_2 > rx_share_max
  let rx_share_max = rx_share_2
end
if rx_gate_2_v > rx_gate_max_v
  let rx_gate_max_v = rx_gate_2_v
end
if rx_share_3 > rx_share_max
  let rx_share_max = rx_share_3
end
if rx_gate_3_v > rx_gate_max_v
  let rx_gate_max_v = rx_gate_3_v
end
if rx_share_4 > rx_share_max
  let rx_share_max = rx_share_4
end
if rx_gate_4_v > rx_gate_max_v
  let rx_gate_max_v = rx_gate_4_v
end
if rx_share_5 > rx_share_max
  let rx_share_max = rx_share_5
end
if rx_gate_5_v > rx_gate_max_v
  let rx_gate_max_v = rx_gate_5_v
end

* Divide the TX shunt stack
let tx_shunt_swing = mag(v(tx))[0]
let tx_shunt_share_1 = mag(v(tx) - v(xdut.xtxshunt.n1))[0] / tx_shunt_swing
let tx_shunt_gate_1_v = tx_scale * mag(v(xdut.xtxshunt.g1) - (v(tx) + v(xdut.xtxshunt.n1)) / 2)[0]
let tx_shunt_share_2 = mag(v(xdut.xtxshunt.n1) - v(xdut.xtxshunt.n2))[0] / tx_shunt_swing
let tx_shunt_gate_2_v = tx_scale * mag(v(xdut.xtxshunt.g2) - (v(xdut.xtxshunt.n1) + v(xdut.xtxshunt.n2)) / 2)[0]
let tx_shunt_share_3 = mag(v(xdut.xtxshunt.n2) - v(xdut.xtxshunt.n3))[0] / tx_shunt_swing
let tx_shunt_gate_3_v = tx_scale * mag(v(xdut.xtxshunt.g3) - (v(xdut.xtxshunt.n2) + v(xdut.xtxshunt.n3)) / 2)[0]
let tx_shunt_share_4 = mag(v(xdut.xtxshunt.n3) - v(xdut.xtxshunt.n4))[0] / tx_shunt_swing
let tx_shunt_gate_4_v = tx_scale * mag(v(xdut.xtxshunt.g4) - (v(xdut.xtxshunt.n3) + v(xdut.xtxshunt.n4)) / 2)[0]
let tx_shunt_share_5 = mag(v(xdut.xtxshunt.n4) - v(xdut.xtxshunt.n5))[0] / tx_shunt_swing
let tx_shunt_gate_5_v = tx_scale * mag(v(xdut.xtxshunt.g5) - (v(xdut.xtxshunt.n4) + v(xdut.xtxshunt.n5)) / 2)[0]
let tx_shunt_share_6 = mag(v(xdut.xtxshunt.n5))[0] / tx_shunt_swing
let tx_shunt_gate_6_v = tx_scale * mag(v(xdut.xtxshunt.g6) - v(xdut.xtxshunt.n5) / 2)[0]
let tx_shunt_share_max = tx_shunt_share_1
let tx_shunt_gate_max_v = tx_shunt_gate_1_v
if tx_shunt_share_2 > tx_shunt_share_max
  let tx_shunt_share_max = tx_shunt_share_2
end
if tx_shunt_gate_2_v > tx_shunt_gate_max_v
  let tx_shunt_gate_max_v = tx_shunt_gate_2_v
end
if tx_shunt_share_3 > tx_shunt_share_max
  let tx_shunt_share_max = tx_shunt_share_3
end
if tx_shunt_gate_3_v > tx_shunt_gate_max_v
  let tx_shunt_gate_max_v = tx_shunt_gate_3_v
end
if tx_shunt_share_4 > tx_shunt_share_max
  let tx_shunt_share_max = tx_shunt_share_4
end
if tx_shunt_gate_4_v > tx_shunt_gate_max_v
  let tx_shunt_gate_max_v = tx_shunt_gate_4_v
end
if tx_shunt_share_5 > tx_shunt_share_max
  let tx_shunt_share_max = tx_shunt_share_5
end
if tx_shunt_gate_5_v > tx_shunt_gate_max_v
  let tx_shunt_gate_max_v = tx_shunt_gate_5_v
end
if tx_shunt_share_6 > tx_shunt_share_max
  let tx_shunt_share_max = tx_shunt_share_6
end
if tx_shunt_gate_6_v > tx_shunt_gate_max_v
  let tx_shunt_gate_max_v = tx_shunt_gate_6_v
end

* Print the figures
echo "rx_share_1 = $&rx_share_1"
echo "rx_share_2 = $&rx_share_2"
echo "rx_share_3 = $&rx_share_3"
echo "rx_share_4 = $&rx_share_4"
echo "rx_share_5 = $&rx_share_5"
echo "rx_gate_1_v = $&rx_gate_1_v"
echo "rx_gate_2_v = $&rx_gate_2_v"
echo "rx_gate_3_v = $&rx_gate_3_v"
echo "rx_gate_4_v = $&rx_gate_4_v"
echo "rx_gate_5_v = $&rx_gate_5_v"
echo "tx_shunt_share_1 = $&tx_shunt_share_1"
echo "tx_shunt_share_2 = $&tx_shunt_share_2"
echo "tx_shunt_share_3 = $&tx_shunt_share_3"
echo "tx_shunt_share_4 = $&tx_shunt_share_4"
echo "tx_shunt_share_5 = $&tx_shunt_share_5"
echo "tx_shunt_share_6 = $&tx_shunt_share_6"
echo "tx_shunt_gate_1_v = $&tx_shunt_gate_1_v"
echo "tx_shunt_gate_2_v = $&tx_shunt_gate_2_v"
echo "tx_shunt_gate_3_v = $&tx_shunt_gate_3_v"
echo "tx_shunt_gate_4_v = $&tx_shunt_gate_4_v"
echo "tx_shunt_gate_5_v = $&tx_shunt_gate_5_v"
echo "tx_shunt_gate_6_v = $&tx_shunt_gate_6_v"
echo "rx_share_max = $&rx_share_max"
echo "rx_gate_max_v = $&rx_gate_max_v"
echo "tx_shunt_share_max = $&tx_shunt_share_max"
echo "tx_shunt_gate_max_v = $&tx_shunt_gate_max_v"
.endc
.end

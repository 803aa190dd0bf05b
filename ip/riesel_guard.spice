* riesel-guard SP2T switch
.subckt riesel_guard ANT TX RX TXEN RXEN VDD VSS

* select drivers
xtxen TXEN gtx_series gtx_shunt VDD VSS seldrv
xrxen RXEN grx_series grx_shunt VDD VSS seldrv

* TX arm
xtxseries ANT TX gtx_series zdnw VSS tx_series
xtxshunt TX grx_shunt VDD VSS tx_shunt

* RX arm and zap detector
xcore ANT RX grx_series gtx_shunt zdnw VDD VSS rx_core

* antenna match
xmatch ANT VSS ant_match

.ends riesel_guard

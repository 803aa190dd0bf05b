* riesel-guard SP2T switch
.subckt riesel_guard ANT TX RX TXEN RXEN VDD VSS

* select drivers
xtxen TXEN gtx_series gtx_shunt VDD VSS seldrv
xrxen RXEN grx_series grx_shunt VDD VSS seldrv

* TX arm
xtxseries ANT TX gtx_series VDD VSS tx_series
xtxshunt TX grx_shunt VDD VSS tx_shunt

* RX arm
xrxseries ANT RX grx_series f1 f2 f3 f4 f5 VDD VSS rx_series
xrxshunt RX gtx_shunt fh VDD VSS rx_shunt

* zap detector
xdetector ANT f1 f2 f3 f4 f5 fh VDD VSS detector

.ends riesel_guard

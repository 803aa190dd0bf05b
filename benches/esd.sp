riesel-guard antenna zap
.include $ROOT/ip/riesel_guard.spice

* Zap as an ideal 1.2 A current pulse, 10 ns edges, 100 ns plateau from 10 ns
izap 0 ant pwl(0 0 10n 0 20n 1.2 120n 1.2 130n 0)
cant ant 0 100f

* Leave every other pin floating on its pad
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
option klu method=gear maxord=2 reltol=3e-3 trtol=20
save all
tran 50p 5.2u 0 0.1n
write esd.raw
.endc
.end

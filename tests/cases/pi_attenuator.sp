pi attenuator with a shunt capacitor, two AC runs
* Case for the S-parameter reader: shunt 100 ohm at a, series 50 ohm, shunt 300 ohm and 1 pF at b
r1 a 0 100
r2 a b 50
r3 b 0 300
c3 b 0 1p

* Ports through 50 ohm
vsa sa 0 dc 0 ac 1
rsa sa a 50
vsb sb 0 dc 0 ac 0
rsb sb b 50

.control
set num_threads=1
ac lin 11 0.5e9 3e9
write pi_a.raw v(a) v(b)
alter vsa ac = 0
alter vsb ac = 1
ac lin 11 0.5e9 3e9
write pi_b.raw v(a) v(b)
.endc
.end

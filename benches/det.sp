riesel-guard detector threshold
.include $ROOT/ip/riesel_guard.spice

* TX tone through 50 ohm, 6.325 V open-circuit peak is 20 dBm available
vdd vdd 0 {vdd}
vtone tone 0 sin(0 6.325 0.9e9)
rtx tone tx 50
ctx tx 0 100f
rant ant 0 50
cant ant 0 100f
rrx rx 0 50
crx rx 0 100f

* TX mode select
vtxen txens 0 {vdd}
rtxen txens txen 50
ctxen txen 0 100f
vrxen rxens 0 0
rrxen rxens rxen 50
crxen rxen 0 100f

xdut ant tx rx txen rxen vdd 0 riesel_guard

* Spare detector for the string drop, its shunt output held at 0 V
xstring sant sds1 sds2 sds3 sds4 sds5 sdh vdd 0 detector
isant 0 sant dc 2u
vsdh sdh 0 0
rsds1 sds1 0 1g
rsds2 sds2 0 1g
rsds3 sds3 0 1g
rsds4 sds4 0 1g
rsds5 sds5 0 1g

.control
set num_threads=1
option klu method=gear maxord=2 reltol=3e-3 trtol=20

* Measure the string drop at threshold and at zap charging current
alter @vtone[sin] = [ 0 0 0.9e9 ]
op
let out = i(vsdh) + v(xstring.h) / 200e3
let drop = v(sant) - v(xstring.h)
if abs(out / 2e-6 - 1) < 0.2
  echo "string_drop_2ua_v = $&drop"
else
  echo "det: string drop at 2 uA not resolved, $&out A leaves the string"
end
alter isant dc = 5m
op
let out = i(vsdh) + v(xstring.h) / 200e3
let drop = v(sant) - v(xstring.h)
if abs(out / 5e-3 - 1) < 0.2
  echo "string_drop_5ma_v = $&drop"
else
  echo "det: string drop at 5 mA not resolved, $&out A leaves the string"
end
alter isant dc = 0
setplot const
destroy all

* Take the quiescent levels in TX mode
op
set ref0 = "$&v(xdut.grx_series)"
set ref1 = "$&v(xdut.f1)"
set ref2 = "$&v(xdut.f2)"
set ref3 = "$&v(xdut.f3)"
set ref4 = "$&v(xdut.f4)"
set ref5 = "$&v(xdut.f5)"
setplot const
destroy all

* Bisect the tone amplitude at each frequency
let window = 2.5e-7
let stop = 1.5e-6
let t1 = stop - 3 * window
let t2 = stop - 2 * window
let t3 = stop - window
let freqs = vector(2)
let freqs[0] = 0.9e9
let freqs[1] = 1.8e9
let names = vector(2)
let ant20 = vector(2)
let threshold = vector(2)
let valid = vector(2)
let index = 0
while index < 2
  let f = freqs[index]
  let tmax = 1 / f / 32
  let low = 6.325
  let high = 6.325 * 2.2
  let tripped_ant = 0
  let clear_ant = 0
  let trial = 0
  while trial < 7
    let amp = sqrt(low * high)
    if trial = 0
      let amp = low
    end
    if trial = 1
      let amp = high
    end
    alter @vtone[sin] = [ 0 $&amp $&f ]
    tran $&tmax $&stop 0 $&tmax
    meas tran antpeak max v(ant) from=$&t3 to=$&stop
    set peak = "$&antpeak"
    set rise = -1
    set drift = 0
    let node = 0
    foreach name v(xdut.grx_series) v(xdut.f1) v(xdut.f2) v(xdut.f3) v(xdut.f4) v(xdut.f5)
      meas tran w1 avg $name from=$&t1 to=$&t2
      meas tran w2 avg $name from=$&t2 to=$&t3
      meas tran w3 avg $name from=$&t3 to=$&stop
      let settled = w3
      let bend = (w3 - w2) - (w2 - w1)
      if abs(bend) > 1e-6
        let aitken = w3 - (w3 - w2) * (w3 - w2) / bend
        if aitken > w3
          let settled = aitken
        end
      end
      if node = 0
        let base = $ref0
      end
      if node = 1
        let base = $ref1
      end
      if node = 2
        let base = $ref2
      end
      if node = 3
        let base = $ref3
      end
      if node = 4
        let base = $ref4
      end
      if node = 5
        let base = $ref5
      end
      let up = settled - base
      let step = abs(w3 - w2)
      if up > $rise
        set rise = "$&up"
      end
      if step > $drift
        set drift = "$&step"
      end
      let node = node + 1
    end
    setplot const
    destroy all
    echo "det: $&f Hz, source $&amp V, ANT peak $peak V, bus or gate rise $rise V, last window drift $drift V"
    if trial = 0
      let ant20[index] = $peak
    end
    if $rise >= 0.02
      let high = amp
      let tripped_ant = $peak
      if trial = 0
        echo "det: tripped at 20 dBm"
        let trial = 7
      end
    else
      let low = amp
      let clear_ant = $peak
      if trial = 1
        echo "det: no trip at the top amplitude"
        let trial = 7
      end
    end
    let trial = trial + 1
  end
  if tripped_ant > 0
    let threshold[index] = tripped_ant
    let valid[index] = 1
    let resolution = tripped_ant - clear_ant
    echo "det: $&f Hz threshold $&tripped_ant V, resolution $&resolution V"
  end
  let index = index + 1
end

* Report the lower threshold against the higher 20 dBm peak
let a0 = ant20[0]
let a1 = ant20[1]
echo "ant_peak_20dbm_0g9_v = $&a0"
echo "ant_peak_20dbm_1g8_v = $&a1"
let peak20 = max(ant20)
if valid[0] * valid[1] > 0
  let lowest = min(threshold)
  let margin = lowest - peak20
  echo "threshold_v = $&lowest"
  echo "margin_v = $&margin"
else
  echo "det: a frequency never tripped up to the top amplitude"
end
.endc
.end

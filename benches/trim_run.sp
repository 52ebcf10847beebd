* trim_run: the SHARD macro at the code that the trim found, trim off, from its reset operating point
* RST is released at 2 ns and the run goes on until the rail has recovered from the release (about
* 130 ns at the slow corners). Over the last 30 ns: PH0's frequency (checked against PH1, a tap of
* another stage, so a stopped or stuck stage shows), the mean
* rail and the supply power; the rail's mean over the 30 ns before that gives its drift; PH0's swing
* and its 20-80% edges (the first full cycle of the window) into the 20 fF pin load.
* Echoes "freq_hz F", "freq1_hz F", "vring_v V", "drift_mv D", "power_w P", "ph_low_v V",
* "ph_high_v V", "ph_rise_s T", "ph_fall_s T".
.include ../spice/shard_top.sp

.param code=16
.param trel=2n
.param tstop=162n
.include macro_from_op.sp

Vtstop ntstop 0 {tstop}

.save v(ph0) v(ph1) v(vring) v(vdd) i(vvdd) v(ntstop)
.tran 10p {tstop}

.control
op
run
let tend = v(ntstop)[0]
let tw = tend - 30n
let tp = tend - 60n
let vrm = -1
let vrp = -1
meas tran vrm avg v(vring) from=$&tw to=$&tend
meas tran vrp avg v(vring) from=$&tp to=$&tw
let vh = vrm/2
let ta = -1
let tb = -1
let tc = -1
let td = -1
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=$&tw
meas tran t2 when v(ph0)=$&vh rise=2 td=$&tw
if (vrm > 0) & (t1 > 0) & (t2 > t1)
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tw
  meas tran tb when v(ph0)=$&vh rise=LAST td=$&tw
  meas tran tc when v(ph1)=$&vh rise=1 td=$&tw
  meas tran td when v(ph1)=$&vh rise=LAST td=$&tw
end
if (ta > 0) & (tb > ta) & (tc > 0) & (td > tc)
  let n0 = floor((tb - ta)/(t2 - t1) + 0.5)
  let n1 = floor((td - tc)/(t2 - t1) + 0.5)
  let freq_hz = n0/(tb - ta)
  let freq1_hz = n1/(td - tc)
  let pw = v(vdd)*(-i(vvdd))
  let power_w = -1
  meas tran power_w avg pw from=$&ta to=$&tb
  let drift_mv = 1000*(vrm - vrp)
  let ph_low_v = -1
  let ph_high_v = -1
  meas tran ph_low_v min v(ph0) from=$&ta to=$&tb
  meas tran ph_high_v max v(ph0) from=$&ta to=$&tb
  let v20 = 0.2*vrm
  let v80 = 0.8*vrm
  let r20 = -1
  let r80 = -1
  let f80 = -1
  let f20 = -1
* a quarter period after a rising crossing PH0 is high: the next fall, then the rise after it
  let th = ta + 0.25*(t2 - t1)
  meas tran f80 when v(ph0)=$&v80 fall=1 td=$&th
  meas tran f20 when v(ph0)=$&v20 fall=1 td=$&th
  meas tran r20 when v(ph0)=$&v20 rise=1 td=$&f20
  meas tran r80 when v(ph0)=$&v80 rise=1 td=$&f20
  let ph_rise_s = r80 - r20
  let ph_fall_s = f20 - f80
  echo "cycles $&n0 $&n1"
  echo "freq_hz $&freq_hz"
  echo "freq1_hz $&freq1_hz"
  echo "vring_v $&vrm"
  echo "drift_mv $&drift_mv"
  echo "power_w $&power_w"
  echo "ph_low_v $&ph_low_v"
  echo "ph_high_v $&ph_high_v"
  echo "ph_rise_s $&ph_rise_s"
  echo "ph_fall_s $&ph_fall_s"
else
  echo "ERROR: no PH0 and PH1 cycles over the last 30 ns"
end
.endc
.end

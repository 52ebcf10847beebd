* trim_reg: the DAC and the regulator loaded by the running ring, for the model
* The load is the ring's current against its rail, I(VRING), linear between the five points of the
* trim_ring runs (parameters rv1..rv5, ri1..ri5, which the trim bench sets).
* 1. DC sweep of the code, 0..31, at the corner's VDD, then at vdd_min and vdd_max: echoes
*    "vring CODE V" at the corner's VDD and "line DV_DVDD" (mean over the codes).
* 2. A code step 8 -> 24 at tstep (the search's first step is half the range): echoes "tau_ns T",
*    the time from the code edge to 63.2% of the rail's move.
.param rv1=0.70
.param rv2=0.75
.param rv3=0.80
.param rv4=0.85
.param rv5=0.90
.param ri1=1m
.param ri2=1.5m
.param ri3=2m
.param ri4=2.5m
.param ri5=3m
.param tstep=20n
.param codeon=0

* supply through 0.5 Ohm, reference through 10 Ohm, bias
Vvdd vdds 0 {vdd}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias}

* code pins: VDD-level bits of round(code) through 1 kOhm. The DC sweep moves Vcode; the step
* moves it from 8 to 24 in 50 ps.
Vcode code 0 dc 0 pwl(0 8 {tstep} 8 {tstep+50p} 24)
Bc0 c0s 0 V = {vdd} * (floor((v(code)+0.5)/1)  - 2*floor((v(code)+0.5)/2))
Bc1 c1s 0 V = {vdd} * (floor((v(code)+0.5)/2)  - 2*floor((v(code)+0.5)/4))
Bc2 c2s 0 V = {vdd} * (floor((v(code)+0.5)/4)  - 2*floor((v(code)+0.5)/8))
Bc3 c3s 0 V = {vdd} * (floor((v(code)+0.5)/8)  - 2*floor((v(code)+0.5)/16))
Bc4 c4s 0 V = {vdd} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

Xdac vref c0 c1 c2 c3 c4 vset vdd 0 shard_dac
Xreg vset vring vring ibias vdd 0 shard_reg

* the ring as a load: I(VRING) through the five points, carried on linearly beyond the ends,
* taken to zero near 0 V (tanh) so the operating point converges from a cold start, and never
* negative, which gave a second DC solution at -13 V
Bring vring 0 I = tanh(max(v(vring), 0)/0.05) * max(0,
+ v(vring) < {rv2} ? {ri1} + ({ri2}-{ri1})*(v(vring)-{rv1})/({rv2}-{rv1}) :
+ v(vring) < {rv3} ? {ri2} + ({ri3}-{ri2})*(v(vring)-{rv2})/({rv3}-{rv2}) :
+ v(vring) < {rv4} ? {ri3} + ({ri4}-{ri3})*(v(vring)-{rv3})/({rv4}-{rv3}) :
+ {ri4} + ({ri5}-{ri4})*(v(vring)-{rv4})/({rv5}-{rv4}) )

* the ends of the supply range, as nodes the control section can read
Vvmin nvmin 0 {vdd_min}
Vvmax nvmax 0 {vdd_max}
Vvnom nvnom 0 {vdd}

.save v(vring) v(vset) v(code) v(nvmin) v(nvmax) v(nvnom)
.tran 50p 300n

.control
* ---- 1. rail against code, and the line
dc vcode 0 31 1
let npts = length(v(vring))
if npts = 32
  let k = 0
  while k < 32
    let vk = v(vring)[k]
    echo "vring $&k $&vk"
    let k = k + 1
  end
else
  echo "ERROR: the code sweep gave $&npts points, not 32"
end
* the supply's ends as strings, since a let vector stays with its plot (dc1 at the corner's VDD)
let vmin_v = v(nvmin)[0]
let vmax_v = v(nvmax)[0]
let vnom_v = v(nvnom)[0]
set vmin = "$&vmin_v"
set vmax = "$&vmax_v"
set vnom = "$&vnom_v"
alter vvdd dc = $vmin
dc vcode 0 31 1
alter vvdd dc = $vmax
dc vcode 0 31 1
let line = mean((dc3.v(vring) - dc2.v(vring))/($vmax - $vmin))
echo "line $&line"
alter vvdd dc = $vnom

* ---- 2. code step 8 -> 24
tran 50p 300n
let tsv = 20n
let v8 = -1
let v24 = -1
meas tran v8 avg v(vring) from=10n to=19.9n
meas tran v24 avg v(vring) from=260n to=300n
let t63 = -1
if (v8 > 0) & (v24 > v8)
  let v63 = v8 + 0.632*(v24 - v8)
  meas tran t63 when v(vring)=$&v63 rise=1 td=20n
end
if t63 > 20n
  let tau_ns = (t63 - 20n)*1e9
  echo "tau_ns $&tau_ns"
else
  echo "ERROR: the rail did not rise through 63% after the code step"
end
.endc
.end

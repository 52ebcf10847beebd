* dac: the trim DAC at all 32 codes at the corner. shard_dac with its string and TG tree, loaded by
* its next stage (shard_reg's OTA input, the regulator closed on a resistive load). The code pins are
* VDD-level logic through 1 kOhm; a DC sweep of a code source steps them through 0..31 (behavioural
* bit sources belong to the bench, never to the macro).
* Prints: dac_inl_mv (largest |vset - nominal|, nominal = VREF x (0.70 + code x 0.2/31)),
* dac_dnl_min_mv (smallest step; > 0 means monotonic), dac_step_max_mv (largest step),
* dac_istring_ua (largest current drawn from VREF).

* supply, reference (1.0 V through 10 Ohm), bias
Vvdd vdd 0 {vdd}
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias}

* code: the swept source; bit k of round(code) at VDD level, each pin through 1 kOhm
Vcode code 0 0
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
* next stage: the regulator, its rail loaded by 400 Ohm (1.75-2.25 mA, mid-range of the ring)
Xreg vset vring vring ibias vdd 0 shard_reg
Rload vring 0 400

.control
dc vcode 0 31 1
let nom = v(vrefs) * (0.70 + v(code) * 0.2/31)
let err = 1000 * (v(vset) - nom)
let dac_inl_mv = vecmax(abs(err))
let step = 1000 * (v(vset)[1,31] - v(vset)[0,30])
let dac_dnl_min_mv = vecmin(step)
let dac_step_max_mv = vecmax(step)
let dac_istring_ua = 1e6 * vecmax(-i(vvref))
let npts = length(v(vset))
if npts = 32
  echo "dac_inl_mv = $&dac_inl_mv"
  echo "dac_dnl_min_mv = $&dac_dnl_min_mv"
  echo "dac_step_max_mv = $&dac_step_max_mv"
  echo "dac_istring_ua = $&dac_istring_ua"
else
  echo "ERROR: the code sweep gave $&npts points, not 32: no DAC figures"
end
.endc
.end

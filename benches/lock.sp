* lock: the SHARD macro's power-up and its lock after reset release, at the corner, trim code `code`
* Two runs of the same circuit, switched by `powerup` (alterparam):
* 1. power-up (powerup = 1): VDD, VREF, IBIAS and the code pins ramp in 1 us with RST high to the
*    end of the run at 2 us; the ring is held, so 1 ns steps do (rail_settle_ns within 0.001 ns of
*    a 10 ps run). Written to lock_powerup.raw; the held stages' levels are taken at its end, which
*    is the lock run's reset operating point to 1e-5 % of VRING.
* 2. lock (powerup = 0): from the reset operating point (supplies up, RST high), RST falls at trel
*    through 1 kOhm with a 50 ps edge; 10 ps steps. Written to lock.raw.
* PH loads: 20 fF cap_cmim each.
* Figures from the post script (measure/): lock_ns, locked, rail_settle_ns, freq_ghz, vring_v,
* phase_err_t0_deg..t9, phase_err_max_deg, power_mw. From this deck: held_*_pct (distance from the
* forced rail, % of VRING) and op_vring_v.
.include ../spice/shard_top.sp

.param code=16
.param powerup=1
.param trel=2n
* The lock run must leave 40 complete cycles after trel + 100 ns; 42 rising PH0 crossings there
* leave one spare. 167 ns does that down to 0.65 GHz; a slower ring (0.536 GHz at ss_cold, code 0
* before the ring's redesign) is run again for longer, from the crossings the first run counted.
.param tlock=167n
.include code_bits.sp

* ramp end and RST's fall: in the power-up run the ramp takes 1 us and RST falls at 1 s, long
* after the run ends; in the lock run the sources start at their final values
.param tramp={powerup*1u + (1-powerup)*1p}
.param trst={powerup*1 + (1-powerup)*trel}
.param start={1-powerup}

* supply: a bench supply with 0.5 Ohm source resistance
Vvdd vdds 0 pwl(0 {vdd*start} {tramp} {vdd})
Rvdd vdds vdd 0.5
* DAC reference: 1.0 V from a buffer of 10 Ohm output resistance
Vvref vrefs 0 pwl(0 {vref*start} {tramp} {vref})
Rvref vrefs vref 10
* bias: 10 uA into the IBIAS pin
Ibias vdd ibias pwl(0 {ibias*start} {tramp} {ibias})
* RST: VDD-level logic, high with the supply, falls at trst with a 50 ps edge, 1 kOhm source
Vrst rsts 0 pwl(0 {vdd*start} {tramp} {vdd} {trst} {vdd} {trst+50p} 0)
Rrst rsts rst 1k
* code pins: VDD-level logic through 1 kOhm
Vc0 c0s 0 pwl(0 {vdd*b0*start} {tramp} {vdd*b0})
Vc1 c1s 0 pwl(0 {vdd*b1*start} {tramp} {vdd*b1})
Vc2 c2s 0 pwl(0 {vdd*b2*start} {tramp} {vdd*b2})
Vc3 c3s 0 pwl(0 {vdd*b3*start} {tramp} {vdd*b3})
Vc4 c4s 0 pwl(0 {vdd*b4*start} {tramp} {vdd*b4})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

Xdut vdd 0 vref ibias rst c0 c1 c2 c3 c4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring trim_en trim_clk
+ shard_top
* trim_en: VDD-level logic, tied low (trim off) through 1 kOhm
Vten tens 0 0
Rten tens trim_en 1k
* trim_clk: the trim counter's first flip-flop's clock pin, 2.8 fF (sg13g2_dfrbp_1 CLK in the
* kit's typical Liberty), and 5 fF of wire. Trim is off, so the level shifter holds trim_clk low
* and the flop never switches; the div bench carries the flop itself, in trim mode.
Ctcf trim_clk 0 2.8f
Ctcw trim_clk 0 5f

.include ph_loads.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
+ i(vvdd) v(xdut.xcore.n1) v(xdut.xcore.n6) v(xdut.xcore.n3)
+ v(xdut.xcore.n8) v(xdut.xcore.n4) v(xdut.xcore.n9)
* the lock run. TSTEP 10 ps is also ngspice's largest step: the step control (gear, reltol 1e-4)
* takes finer steps through every edge; 1 ps steps moved the frequency by 0.3% and the phases by
* under 0.05 degrees at ten times the CPU time (measured on the mc deck at tt, code 16)
.tran 10p {tlock}

.control
* ---- 1. power-up
tran 1n 2u
write lock_powerup.raw v(vring) v(vdd) v(rst)
* held stages at the end of the power-up: stage 1 forced 1 (q1 = n1 high, qb1 = n6 low), stages 3
* and 4 forced 0 (q3 = n3, q4 = n4 low; qb3 = n8, qb4 = n9 high)
meas tran vr_h find v(vring) at=1.999u
meas tran q1_h find v(xdut.xcore.n1) at=1.999u
meas tran qb1_h find v(xdut.xcore.n6) at=1.999u
meas tran q3_h find v(xdut.xcore.n3) at=1.999u
meas tran qb3_h find v(xdut.xcore.n8) at=1.999u
meas tran q4_h find v(xdut.xcore.n4) at=1.999u
meas tran qb4_h find v(xdut.xcore.n9) at=1.999u
let held_q1_pct = 100*(vr_h - q1_h)/vr_h
let held_qb1_pct = 100*qb1_h/vr_h
let held_q3_pct = 100*q3_h/vr_h
let held_qb3_pct = 100*(vr_h - qb3_h)/vr_h
let held_q4_pct = 100*q4_h/vr_h
let held_qb4_pct = 100*(vr_h - qb4_h)/vr_h
let held_worst_pct = held_q1_pct
if held_qb1_pct > held_worst_pct
  let held_worst_pct = held_qb1_pct
end
if held_q3_pct > held_worst_pct
  let held_worst_pct = held_q3_pct
end
if held_qb3_pct > held_worst_pct
  let held_worst_pct = held_qb3_pct
end
if held_q4_pct > held_worst_pct
  let held_worst_pct = held_q4_pct
end
if held_qb4_pct > held_worst_pct
  let held_worst_pct = held_qb4_pct
end
echo "held_q1_pct = $&held_q1_pct"
echo "held_qb1_pct = $&held_qb1_pct"
echo "held_q3_pct = $&held_q3_pct"
echo "held_qb3_pct = $&held_qb3_pct"
echo "held_q4_pct = $&held_q4_pct"
echo "held_qb4_pct = $&held_qb4_pct"
echo "held_worst_pct = $&held_worst_pct"

* ---- 2. lock, from the reset operating point
alterparam powerup=0
reset
* the operating point first: a failed one stops the run with an error here, instead of turning
* silently into a transient one
op
let op_vring_v = v(vring)
echo "op_vring_v = $&op_vring_v"
run
* rising crossings of PH0 at VRING/2 after trel + 100 ns (102n below), counted on the samples
let npt = length(time)
let above = v(ph0) gt v(vring)/2
let rises = above[1,npt-1] * (1 - above[0,npt-2]) * (time[1,npt-1] gt 102n)
let nrise = floor(mean(rises)*(npt-1) + 0.5)
if (nrise >= 2) & (nrise < 42)
* too slow for tlock: run again with room for 42 crossings and one period more. n crossings in a
* span put the period at most at span/(n - 1).
  let tper = (time[npt-1] - 102n)/(nrise - 1)
  let tnew = 102n + 43*tper
  echo "lock: $&nrise PH0 crossings after release + 100 ns, run again to $&tnew s"
  alterparam tlock = $&tnew
  reset
  run
end
write lock.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd) i(vvdd)
.endc
.end

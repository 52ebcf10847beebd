* lock: the SHARD macro from power-up and reset release, at the corner, trim code `code`.
* VDD, VREF and IBIAS ramp in 1 us with RST held high; RST falls at 2 us through 1 kOhm with a
* 50 ps edge; the run goes on for `tpost` after release. PH loads: 20 fF cap_cmim each.
* Figures from the post script (measure/): lock_ns, locked, rail_settle_ns, freq_ghz, vring_v,
* phase_err_t0_deg..t9, phase_err_max_deg, power_mw. From this deck: the held stages' node levels
* just before release (held_*_pct: distance from the forced rail, % of VRING).
.include ../spice/shard_ring.sp
.include ../spice/shard_core.sp
.include ../spice/shard_top.sp

.param code=16
* 100 ns lock limit + 40 cycles at the slowest corner and code (0.55 GHz, ss cold, code 0) + margin;
* at 2 GHz this leaves 180 cycles after the limit (design review R1 asks for at least 40)
.param tpost=190n
.param trel=2u
.include code_bits.sp

* supply: a bench supply with 0.5 Ohm source resistance, ramped in 1 us
Vvdd vdds 0 pwl(0 0 1u {vdd})
Rvdd vdds vdd 0.5
* DAC reference: 1.0 V from a buffer of 10 Ohm output resistance
Vvref vrefs 0 pwl(0 0 1u {vref})
Rvref vrefs vref 10
* bias: 10 uA into the IBIAS pin, ramped with the supply
Ibias vdd ibias pwl(0 0 1u {ibias})
* RST: VDD-level logic, high through power-up, falls at trel with a 50 ps edge, 1 kOhm source
Vrst rsts 0 pwl(0 0 1u {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k
* code pins: VDD-level logic through 1 kOhm, ramped with the supply
Vc0 c0s 0 pwl(0 0 1u {vdd*b0})
Vc1 c1s 0 pwl(0 0 1u {vdd*b1})
Vc2 c2s 0 pwl(0 0 1u {vdd*b2})
Vc3 c3s 0 pwl(0 0 1u {vdd*b3})
Vc4 c4s 0 pwl(0 0 1u {vdd*b4})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

Xdut vdd 0 vref ibias rst c0 c1 c2 c3 c4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring shard_top

.include ph_loads.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
+ i(vvdd) v(xdut.xcore.n1) v(xdut.xcore.n6) v(xdut.xcore.n3)
+ v(xdut.xcore.n8) v(xdut.xcore.n4) v(xdut.xcore.n9)
* TSTEP 10 ps is also ngspice's largest step: the step control (gear, reltol 1e-4) takes finer
* steps through every edge; 1 ps steps moved the frequency by 0.3% and the phases by under 0.05
* degrees at ten times the CPU time (measured on the mc deck at tt, code 16)
.tran 10p {trel+tpost}

.control
run
write lock.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd) i(vvdd)
* held stages just before release: stage 1 forced 1 (q1 = n1 high, qb1 = n6 low), stages 3 and 4
* forced 0 (q3 = n3, q4 = n4 low; qb3 = n8, qb4 = n9 high)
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
.endc
.end

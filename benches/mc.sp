* mc: the SHARD macro from its operating point, for the mismatch runs (one sample per run).
* Supplies up and RST high at t = 0 (the operating point is the reset state; the deck checks that
* it converged and that the held stages hold); RST released at 2 ns, run to tstop.
* Figures from the post script (measure/): lock_ns, locked, freq_ghz, phase_err_t0_deg..t9,
* phase_err_max_deg; from this deck: op_vring_v and held_*_pct.
.include ../spice/shard_top.sp

.param code=16
.param trel=2n
* The run must leave 40 complete cycles after trel + 100 ns at the slowest mismatch corner (ss_hot,
* code 16): tstop = trel + 100 ns + 44 periods there, one period for where the first crossing
* falls and three (7%) for the spread over the seeds. 1.20 GHz (seed 1) gives 139 ns; a ring of
* 1.7 GHz there would need 128 ns.
.param tstop=139n
.include macro_from_op.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
+ v(xdut.xcore.n1) v(xdut.xcore.n6) v(xdut.xcore.n3)
+ v(xdut.xcore.n8) v(xdut.xcore.n4) v(xdut.xcore.n9)

.tran 10p {tstop}

.control
* the operating point first: a failed one stops the run with an error here, instead of turning
* silently into a transient one
op
let op_vring_v = v(vring)
echo "op_vring_v = $&op_vring_v"
run
write mc.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
* held stages just before release: stage 1 forced 1 (q1 = n1 high, qb1 = n6 low), stages 3 and 4
* forced 0 (q3 = n3, q4 = n4 low; qb3 = n8, qb4 = n9 high)
meas tran vr_h find v(vring) at=1.9n
meas tran q1_h find v(xdut.xcore.n1) at=1.9n
meas tran qb1_h find v(xdut.xcore.n6) at=1.9n
meas tran q3_h find v(xdut.xcore.n3) at=1.9n
meas tran qb3_h find v(xdut.xcore.n8) at=1.9n
meas tran q4_h find v(xdut.xcore.n4) at=1.9n
meas tran qb4_h find v(xdut.xcore.n9) at=1.9n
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

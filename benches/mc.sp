* mc: the extracted core from its reset state on the rail of trim code `code`, one mismatch sample a run
* The core alone carries the mismatch runs: the DAC's and the regulator's mismatch only move VRING
* by a few mV (a frequency shift, which the phase and lock figures do not see), and leaving them
* out halves each run. The rail is vset(code) from a source through 0.5 Ohm with the regulator's
* 15 pF of cap_cmim; RST (VDD-level, 1 kOhm, 50 ps edge) falls at trel.
* Figures from the post script (measure/): lock_ns, locked, freq_ghz, phase_err_t0_deg..t9,
* phase_err_max_deg; from this deck: op_vring_v.
.param code=16
.param trel=2n
* The run must leave 40 complete cycles after trel + 100 ns at the slowest mismatch corner (ss_hot,
* code 16, about 1.35 GHz): tstop = trel + 100 ns + 44 periods, one period for where the first
* crossing falls and three for the spread over the seeds.
.param tstop=135n

* ring rail at the DAC's nominal vset for the code
Vring vrings 0 {vref*(0.70 + code*0.2/31)}
Rring vrings vring 0.5
XCd1 vring 0 cap_cmim w=50u l=50u
XCd2 vring 0 cap_cmim w=50u l=50u
XCd3 vring 0 cap_cmim w=50u l=50u
XCd4 vring 0 cap_cmim w=50u l=50u

* RST and the VDD it is referred to
Vvdd vdd 0 {vdd}
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k

Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vring 0 shard_core
* The trim clock's input buffers (shard_phload, 1.1 fF of gate a pin, trim off) are left out: their
* 80 devices would add half again to every run for a load 5% of the pin's, the same on every tap.
.include ph_loads.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
.tran 10p {tstop}

.control
* the operating point first: a failed one stops the run with an error here, instead of turning
* silently into a transient one
op
let op_vring_v = v(vring)
echo "op_vring_v = $&op_vring_v"
run
write mc.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
.endc
.end

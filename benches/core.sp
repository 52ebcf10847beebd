* core: the drawn shard_core alone on a 0.80 V bench rail, from its reset state; systematic phase.
* The rail is a bench source through 2 Ohm with 9.6 pF of cap_cmim, in place of the regulator.
* RST (VDD-level, 1 kOhm, 50 ps edge) falls at 2 ns; 40 cycles after the 100 ns lock limit need
* 155 ns down to 0.78 GHz (ss cold runs at about 1.22 GHz). Figures from the post script
* (python3 -m measure mc): lock_ns, locked, freq_ghz, phase_err_t0_deg..t9, phase_err_max_deg;
* op_vring_v from this deck.
.param vring_set=0.8
.param trel=2n

* bench rail
Vring vrings 0 {vring_set}
Rring vrings vring 2
XCd vring 0 cap_cmim w=80u l=80u

* RST and the VDD it is referred to
Vvdd vdd 0 {vdd}
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k

Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vring 0 shard_core
.include ph_loads.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)

.control
* the reset state first: a failed operating point stops the run here instead of turning silently
* into a transient one
op
let op_vring_v = v(vring)
echo "op_vring_v = $&op_vring_v"
tran 10p 155n
write core.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
.endc
.end

* trim_run: one short transistor run of the SHARD macro at trim code `code`, for the trim search
* (benches/trim.py writes a copy per code with the sign-off header and cells included).
* From the operating point (RST high, supplies up: VRING is settled at this code before the ring
* starts), RST released at 2 ns, run to 52 ns: lock takes under 5 ns at every corner seen, and
* the frequency and supply power are taken over the last 20 ns of ten taps (11 or more cycles
* down to 0.55 GHz).
.include ../spice/shard_top.sp

.param code=16
.param trel=2n
.include macro_from_op.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(vdd)
+ i(vvdd)

.control
tran 10p 52n
write trim.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(vdd) i(vvdd)
.endc
.end

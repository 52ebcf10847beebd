* trim_run: one short transistor run of the SHARD macro at trim code `code`, for the trim search
* (benches/trim.py writes a copy per code with the sign-off header and cells included).
* From the operating point (RST high, supplies up: VRING is settled at this code before the ring
* starts), RST released at 2 ns, run to 52 ns: lock takes under 5 ns at every corner seen, and
* the frequency and supply power are taken over the last 20 ns of ten taps (11 or more cycles
* down to 0.55 GHz).
.include ../spice/shard_ring.sp
.include ../spice/shard_core.sp
.include ../spice/shard_top.sp

.param code=16
.param trel=2n
.include code_bits.sp

Vvdd vdds 0 {vdd}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias}
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k
Vc0 c0s 0 {vdd*b0}
Vc1 c1s 0 {vdd*b1}
Vc2 c2s 0 {vdd*b2}
Vc3 c3s 0 {vdd*b3}
Vc4 c4s 0 {vdd*b4}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k

Xdut vdd 0 vref ibias rst c0 c1 c2 c3 c4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring shard_top

.include ph_loads.sp

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(vdd)
+ i(vvdd)

.control
tran 10p 52n
write trim.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(vdd) i(vvdd)
.endc
.end

* macro_from_op: shard_top with its bench around it, for the benches that start from the
* operating point (supplies up, RST high) and release RST at `trel`; included after the bench's
* `.param code` and `.param trel`. Supply through 0.5 Ohm, the DAC reference through 10 Ohm,
* 10 uA into IBIAS, RST and the code pins as VDD-level logic through 1 kOhm (50 ps RST edge),
* 20 fF on each PH.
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

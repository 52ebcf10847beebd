* supply: the SHARD macro at a fixed trim code `code`, at VDD = vdd_min and then vdd_max in one run
* (alterparam). Each run starts from the operating point with RST high, releases RST at 2 ns and
* runs to tstop; the post script (measure/) takes the frequency from the last 10 ns of the ten
* taps and prints freq_lo_ghz, freq_hi_ghz and dfreq_pct = |f_hi - f_lo| / f_lo x 100.
* The code pins and RST are VDD-level logic and follow the supply of each run.
.include ../spice/shard_top.sp

.param code=16
.param vsup={vdd_min}
.param trel=2n
* The window starts 60 ns after release: the rail recovers from the release with a tail of about
* 30 ns, differently at the two supplies. From a window 30 ns after release dfreq_pct read 0.076
* higher at tt, code 31; from 60 ns on it moves by 0.002 at tt and by 0.013 at ss_cold, code 0,
* where the rail is still settling at 100 ns.
.param tstop={trel + 70n}
.include code_bits.sp

Vvdd vdds 0 {vsup}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias}
Vrst rsts 0 pwl(0 {vsup} {trel} {vsup} {trel+50p} 0)
Rrst rsts rst 1k
Vc0 c0s 0 {vsup*b0}
Vc1 c1s 0 {vsup*b1}
Vc2 c2s 0 {vsup*b2}
Vc3 c3s 0 {vsup*b3}
Vc4 c4s 0 {vsup*b4}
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

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring)
.tran 10p {tstop}

.control
run
write supply_lo.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring)
* VRING over the frequency's window, the last 10 ns
let tend = time[length(time)-1]
let tw = tend - 10n
meas tran vring_lo_v avg v(vring) from=$&tw to=$&tend
* kept as a variable: the next run opens a new plot
set vlo = "$&vring_lo_v"
alterparam vsup = vdd_max
reset
run
write supply_hi.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring)
let tend = time[length(time)-1]
let tw = tend - 10n
meas tran vring_hi_v avg v(vring) from=$&tw to=$&tend
let dvring_mv = 1000*(vring_hi_v - $vlo)
echo "dvring_mv = $&dvring_mv"
.endc
.end

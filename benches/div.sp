* div: the trim prescaler, PH0 / 4 on trim_clk in the macro, and its supply current with trim off
* 1. The macro from its operating point (supplies up, RST high, trim_en low), trim_en raised at
*    tten through 1 kOhm, RST released at trel. From tw on: ten trim_clk periods against PH0,
*    trim_clk's levels and 20-80% edges.
* 2. The macro off (mon = 0). The two PH input buffers, both dividers and the level shifter on their
*    own VRING and VDD sources, trim_en low, PH0 and PH5 from two real tap buffers on a third
*    source, at the rail and frequency that part 1 measured. Their current is the prescaler's.
* Prints: div_ratio (of ten trim_clk periods, in PH0 periods, the one farthest from 4),
* div_ratio_mean, trim_clk_high_pct, trim_clk_low_pct (worst of ten mid-phase samples, % of VDD),
* trim_clk_rise_ps, trim_clk_fall_ps (20-80%, slowest of ten), freq_ghz, vring_v, off_ua,
* off_clock_ghz, off_trim_clk_mv.
.include ../spice/shard_top.sp
.include ../spice/shard_tapbuf.sp

.param code=16
.param tten=1n
.param trel=2n
* The window opens 12 ns after release; the ring locks within 5 ns of it. Ten trim_clk
* periods and the wait for the first edge take 65 ns at the slowest ring (0.677 GHz, ss_cold,
* code 0), hence 80 ns. At code 31 the ring runs at 1.94 GHz or more at every corner (lock
* bench), where they end by about 37 ns, so above code 15 the run stops at 50 ns; a run that holds
* fewer than eleven trim_clk edges is run again to 80 ns.
.param tw={trel+12n}
.param tstop={code > 15 ? 50n : 80n}
.param mon=1
.param tper=0.5n
.param vrs=0.8
.include code_bits.sp

* part 1: the macro, as in macro_from_op, with trim_en raised
Vvdd vdds 0 {vdd*mon}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref*mon}
Rvref vrefs vref 10
Ibias vdd ibias {ibias*mon}
Vrst rsts 0 pwl(0 {vdd*mon} {trel} {vdd*mon} {trel+50p} 0)
Rrst rsts rst 1k
Vc0 c0s 0 {vdd*mon*b0}
Vc1 c1s 0 {vdd*mon*b1}
Vc2 c2s 0 {vdd*mon*b2}
Vc3 c3s 0 {vdd*mon*b3}
Vc4 c4s 0 {vdd*mon*b4}
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Vten tens 0 pwl(0 0 {tten} 0 {tten+50p} {vdd*mon})
Rten tens trim_en 1k

Xdut vdd 0 vref ibias rst c0 c1 c2 c3 c4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring trim_en trim_clk
+ shard_top
* trim_clk: the trim counter's first flip-flop (toggling) and 5 fF of wire
XFtc tcq tcqn trim_clk tcqn vdd vdd 0 sg13g2_dfrbp_1
Ctcw trim_clk 0 5f
.include ph_loads.sp

* part 2: the prescaler alone, trim off, on its own sources (all at 0 V in part 1)
Vsvr svr 0 {vrs*(1-mon)}
Vsvd svd 0 {vdd*(1-mon)}
Vstb stb 0 {vrs*(1-mon)}
Vsff sff 0 {vdd*(1-mon)}
Vsten sten 0 0
* tap buffer inputs: trapezoids with 20% edges, sharpened by the buffers as the ring nodes are
Vsn0 sn0 0 pulse(0 {vrs*(1-mon)} 0 {0.2*tper} {0.2*tper} {0.3*tper} {tper})
Vsn5 sn5 0 pulse({vrs*(1-mon)} 0 0 {0.2*tper} {0.2*tper} {0.3*tper} {tper})
Xst0 sn0 sph0 stb 0 shard_tapbuf
Xst5 sn5 sph5 stb 0 shard_tapbuf
XCs0 sph0 0 cap_cmim w=3.6u l=3.6u
XCs5 sph5 0 cap_cmim w=3.6u l=3.6u
Xspl0 sph0 sck0 sten svr 0 shard_phload
Xspl5 sph5 sck5 sten svr 0 shard_phload
Xsdiv1 sck0 sck5 sd1 sd1b sten svr 0 shard_div2
Xsdiv2 sd1 sd1b sd2 sd2b sten svr 0 shard_div2
Xsls sd2 sd2b stclk sten svd 0 shard_ls
XFs sfq sfqn stclk sfqn sff sff 0 sg13g2_dfrbp_1
Csw stclk 0 5f

* the window's start as a node the control section can read
Vtw ntw 0 {tw}

.save v(ph0) v(trim_clk) v(vring) v(vdd) v(ntw) v(sph0) v(stclk) i(vsvr) i(vsvd)
.tran 10p {tstop}

.control
set ok = 1
* ---- part 1: the macro in trim mode
let npass = 0
dowhile npass < 2
  run
  let tw = v(ntw)[0]
  let tend = time[length(time)-1]
  let vrm = -1
  let vdm = -1
  meas tran vrm avg v(vring) from=$&tw to=$&tend
  meas tran vdm avg v(vdd) from=$&tw to=$&tend
  let vh = vrm/2
  let vdh = vdm/2
* eleven rising edges of trim_clk at VDD/2
  let tc = vector(11)
  let k = 0
  while k < 11
    let kk = k + 1
    let t1 = -1
    meas tran t1 when v(trim_clk)=$&vdh rise=$&kk td=$&tw
    let tc[k] = t1
    let k = k + 1
  end
  let npass = npass + 1
  if (vecmin(tc) > 0) | (tend > 79e-9)
    let npass = 2
  else
    echo "div: fewer than eleven trim_clk edges by $&tend s, run again to 80 ns"
    alterparam tstop = 80n
    reset
  end
end
if (vrm <= 0) | (vdm <= 0) | (vecmin(tc) <= 0)
  echo "ERROR: fewer than eleven trim_clk edges after $&tw s"
  quit 1
end
* each trim_clk period in PH0 periods: the count of PH0 rising edges (at VRING/2) inside it,
* times its length over the span from the first PH0 edge after its start to the first after its
* end. That span holds the same count of PH0 periods, so the slow drift of the ring's frequency
* while the rail settles cancels.
let per = vector(10)
let tph = 0
let k = 0
while k < 10
  let ta = tc[k]
  let tb = tc[k+1]
  let tpa = -1
  let n = 0
  let tq = 0
  while (tq >= 0) & (tq < tb) & (n < 12)
    let n = n + 1
    let tq = -1
    meas tran tq when v(ph0)=$&vh rise=$&n td=$&ta
    if n = 1
      let tpa = tq
    end
  end
  if (tpa <= 0) | (tq <= tb) | (n < 2)
    echo "ERROR: no PH0 edges around trim_clk period $&k"
    quit 1
  end
  let per[k] = (n - 1)*(tb - ta)/(tq - tpa)
  let tph = tph + (tq - tpa)/(n - 1)/10
  let k = k + 1
end
let div_ratio_mean = mean(per)
let div_ratio = 4
let k = 0
while k < 10
  if abs(per[k] - 4) > abs(div_ratio - 4)
    let div_ratio = per[k]
  end
  let k = k + 1
end
let freq_ghz = 1e-9/tph
let vring_v = vrm
echo "div_ratio = $&div_ratio"
echo "div_ratio_mean = $&div_ratio_mean"
echo "freq_ghz = $&freq_ghz"
echo "vring_v = $&vring_v"
* levels at the middle of each high and low phase, and the 20-80% edges
let tcl = 4*tph
let vhi = vdm
let vlo = 0
let trmax = 0
let tfmax = 0
let v20 = 0.2*vdm
let v80 = 0.8*vdm
let k = 0
while k < 10
  let kk = k + 1
  let th = tc[k] + tcl/4
  let tl = tc[k] + 3*tcl/4
  let vx = -1
  meas tran vx find v(trim_clk) at=$&th
  if vx < vhi
    let vhi = vx
  end
  let vx = vdm
  meas tran vx find v(trim_clk) at=$&tl
  if abs(vx) > vlo
    let vlo = abs(vx)
  end
  let tr = -1
  meas tran tr trig v(trim_clk) val=$&v20 rise=$&kk td=$&tw targ v(trim_clk) val=$&v80 rise=$&kk td=$&tw
  let tf = -1
  meas tran tf trig v(trim_clk) val=$&v80 fall=$&kk td=$&tw targ v(trim_clk) val=$&v20 fall=$&kk td=$&tw
  if (tr <= 0) | (tf <= 0)
    set ok = 0
  end
  if tr > trmax
    let trmax = tr
  end
  if tf > tfmax
    let tfmax = tf
  end
  let k = k + 1
end
if $ok = 0
  echo "ERROR: a trim_clk edge has no 20-80% time"
  quit 1
end
let trim_clk_high_pct = 100*vhi/vdm
let trim_clk_low_pct = 100*vlo/vdm
let trim_clk_rise_ps = 1e12*trmax
let trim_clk_fall_ps = 1e12*tfmax
echo "trim_clk_high_pct = $&trim_clk_high_pct"
echo "trim_clk_low_pct = $&trim_clk_low_pct"
echo "trim_clk_rise_ps = $&trim_clk_rise_ps"
echo "trim_clk_fall_ps = $&trim_clk_fall_ps"
set tp_run = "$&tph"
set vr_run = "$&vrm"

* ---- part 2: the prescaler off, clocked at the measured frequency and rail
alterparam mon = 0
alterparam tper = $tp_run
alterparam vrs = $vr_run
reset
* 5 ns to settle, then 20 whole clock periods
let tstop2 = 5.1n + 20*$tp_run
set tstop2 = "$&tstop2"
tran 10p $tstop2
let ta = 5n
let tb = 5n + 20*$tp_run
let ivr = 1
let ivd = 1
meas tran ivr avg i(vsvr) from=$&ta to=$&tb
meas tran ivd avg i(vsvd) from=$&ta to=$&tb
let phlo = 1
let phhi = -1
meas tran phlo min v(sph0) from=$&ta to=$&tb
meas tran phhi max v(sph0) from=$&ta to=$&tb
let tcmax = 1
meas tran tcmax max v(stclk) from=$&ta to=$&tb
if (ivr > 0.5) | (ivd > 0.5) | (phhi - phlo < 0.5*$vr_run)
  echo "ERROR: part 2 not measured, or PH0 not toggling at the prescaler's input"
  quit 1
end
let off_ua = -1e6*(ivr + ivd)
let off_clock_ghz = 1e-9/$tp_run
let off_trim_clk_mv = 1000*tcmax
echo "off_ua = $&off_ua"
echo "off_clock_ghz = $&off_clock_ghz"
echo "off_trim_clk_mv = $&off_trim_clk_mv"
.endc
.end

* regloop: the regulator's loop, its code-step settling and its line regulation, at the corner and
* trim code `code` (0 or 31).
* 1. Load. shard_top on transistors, started from its operating point with the supplies up and RST
*    high; RST falls at trel through 1 kOhm with a 50 ps edge. The ring's VRING current is the pass
*    device's channel current (ids of Xdut.Xreg.XMp; nothing else draws DC from vring, and the
*    decap and Miller currents average out at steady state):
*      iload_reset_ma  average over the reset operating point before release (static, ring held);
*      iload_ma        average over a whole number (>= 20) of ring cycles: from the first to the
*                      last rising crossing of PH0 at VRING/2 after tstart, i.e. after the ring has
*                      run 30 ns.
*    The rail's drift over the window (vring_drift_mv) shows how far the decap's charge biases it:
*    1 mV over the window on 15 pF is under 1 uA.
* 2. Loop. A separate shard_reg with its own shard_dac (so its vset node has the DAC's real source
*    impedance), its own supply, code pins and 10 uA, its own decap inside shard_reg, is loaded by a
*    DC current sink, no load conductance. The sink is I = Iset x tanh(v/50 mV): exactly Iset at the
*    rail (its conductance there is Iset/50mV x sech^2(14) = 1e-13 S) and zero only near 0 V, so the
*    operating point converges; an ideal sink with the DAC copy failed every homotopy at ss_cold
*    (doc/design-notes.md). Iset is the voltage of a bench source, set from the figures of part 1
*    (not a typed-in number); an explicit operating point is checked (copy within 10 mV of its
*    vset) before each ac analysis. The loop is opened at fb by an L-C break (1 MH from vring to
*    fbo closes it at DC, 1 F from fbo to the test source drives it at AC) and fb = fbo through an
*    ideal buffer (fb is a gate, so the buffer loads nothing). Loop gain T = -v(vr2)/v(fb2).
* 3. Step. The same copy with fb tied to its rail (cl = 1), the macro's supply, bias and pins off
*    (mon = 0, so the idle macro sits at 0 V), the sink off and a load resistor
*    R = vrun/irun from part 1, the ring's running load at this code. The copy's code pins step at
*    tstep from the other end of the range (31 at code 0, 0 at code 31) to `code` through 1 kOhm
*    with 50 ps edges. settle_ns: from the code edge to the last sample of vr2 outside +-LSB/4
*    (1.6 mV) of its final value (the mean of the last 20 ns, 400 ns after the step).
* 4. Line. The copy at `code` with the sink at the running current (no resistor, so no load
*    conductance is credited), its supply swept from vdd_min to vdd_max at DC: dvring_mv is
*    |vr2(vdd_max) - vr2(vdd_min)|.
* Prints: iload_ma, iload_reset_ma, vring_drift_mv, ring_cycles, pm_deg (running current),
* ugf_mhz, pm_reset_deg, ugf_reset_mhz, dc_gain_db (T at 10 Hz, the lower of the two currents),
* settle_ns, dvring_mv.
.include ../spice/shard_top.sp

.param code=16
.param trel=2n
* 30 ns of ring after release, then 20 cycles and 2 spare at the slowest ring (0.536 GHz at
* ss_cold, code 0): tstop = tstart + 22 periods there. The rail recovers from the release with a
* tail of about 30 ns (the reset state draws more than the running ring), and the running current
* follows it: a start 20 ns after release read 0.5 % high at tt, code 31.
.param tstart={trel + 30n}
.param tstop=74n
.include code_bits.sp
* macro on (1) or off (0); the copy's loop closed (1) or broken (0); its code pins from ca to cb at
* tstep; its load resistor and sink
.param mon=1 cl=0 ca={code} cb={code} rl=1e12 il=0
.param tstep=20n
.param a0={floor(ca/1)-2*floor(ca/2)}
.param a1={floor(ca/2)-2*floor(ca/4)}
.param a2={floor(ca/4)-2*floor(ca/8)}
.param a3={floor(ca/8)-2*floor(ca/16)}
.param a4={floor(ca/16)-2*floor(ca/32)}
.param d0={floor(cb/1)-2*floor(cb/2)}
.param d1={floor(cb/2)-2*floor(cb/4)}
.param d2={floor(cb/4)-2*floor(cb/8)}
.param d3={floor(cb/8)-2*floor(cb/16)}
.param d4={floor(cb/16)-2*floor(cb/32)}

* the macro: supply with 0.5 Ohm source resistance, 10 uA into IBIAS, RST and the code pins
* through 1 kOhm; all off with mon = 0. DAC reference through 10 Ohm, shared with the copy.
Vvdd vdds 0 {vdd*mon}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias*mon}
* RST: VDD-level, high from the start, falls at trel with a 50 ps edge, 1 kOhm source
Vrst rsts 0 pwl(0 {vdd*mon} {trel} {vdd*mon} {trel+50p} 0)
Rrst rsts rst 1k
* code pins: VDD-level logic through 1 kOhm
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

* part 1: the macro, 20 fF cap_cmim on each PH (3.6 um x 3.6 um)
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

* parts 2 to 4: the copy, on its own supply (0.5 Ohm) and code pins. The sink is off during the
* transient (the copy idles unloaded, which keeps the first operating point easy: with 1 mA there
* it failed every homotopy at ss_cold, code 31) and is set by alter before each ac analysis.
Vvdd2 vdd2s 0 {vdd}
Rvdd2 vdd2s vdd2 0.5
Ibias2 vdd2 ibias2 {ibias}
Vk0 k0s 0 pwl(0 {vdd*a0} {tstep} {vdd*a0} {tstep+50p} {vdd*d0})
Vk1 k1s 0 pwl(0 {vdd*a1} {tstep} {vdd*a1} {tstep+50p} {vdd*d1})
Vk2 k2s 0 pwl(0 {vdd*a2} {tstep} {vdd*a2} {tstep+50p} {vdd*d2})
Vk3 k3s 0 pwl(0 {vdd*a3} {tstep} {vdd*a3} {tstep+50p} {vdd*d3})
Vk4 k4s 0 pwl(0 {vdd*a4} {tstep} {vdd*a4} {tstep+50p} {vdd*d4})
Rk0 k0s k0 1k
Rk1 k1s k1 1k
Rk2 k2s k2 1k
Rk3 k3s k3 1k
Rk4 k4s k4 1k
Xdac2 vref k0 k1 k2 k3 k4 vset2 vdd2 0 shard_dac
Xreg2 vset2 fb2 vr2 ibias2 vdd2 0 shard_reg
* the sink: 1 V on niset is 1 A; and the step's load resistor
Viset niset 0 dc {il}
Bload vr2 0 I = v(niset) * tanh(v(vr2)/0.05)
Rload vr2 0 {rl}
* the break, and the buffer to fb: fbo with cl = 0, the rail itself with cl = 1
Lbrk vr2 fbo 1e6
Cbrk fbo inj 1
Vinj inj 0 dc 0 ac 1
Bfb fb2 0 V = {cl} * v(vr2) + (1 - {cl}) * v(fbo)
* the ends of the supply range, the code and the step's time as nodes the control section can read
Vvmin nvmin 0 {vdd_min}
Vvmax nvmax 0 {vdd_max}
Vcode ncode 0 {code}
Vtstep ntstep 0 {tstep}
* the window's start as a node the control section can read
Vtstart ntstart 0 {tstart}

.save v(vring) v(ph0) v(xdut.vset) @n.xdut.xreg.xmp.nsg13_lv_pmos[ids] v(vr2) v(fb2) v(vset2)
+ v(ntstart) v(nvmin) v(nvmax) v(ncode) v(ntstep)
* 5 ps print step (the largest step): the running current agrees with a 1 ps run within 0.02%.
* At 10 ps a third of the steps were rejected, and a nanosecond of ring cost as many iterations
* (tt, code 31).
.tran 5p {tstop}

.control
set ok = 1
run
let ip = @n.xdut.xreg.xmp.nsg13_lv_pmos[ids]
* the operating point the run started from: the rail within 20 mV of vset
let vr0 = v(vring)[0]
let vs0 = v(xdut.vset)[0]
if abs(vr0 - vs0) > 0.02
  echo "ERROR: the starting operating point is off: vring $&vr0 V, vset $&vs0 V"
  set ok = 0
end
* reset-state current: the operating point before release
let irst = -1
meas tran irst avg ip from=0.1n to=1.9n
if irst <= 0
  echo "ERROR: reset-state current not measured"
  set ok = 0
end
* running current over whole ring cycles
let tw = v(ntstart)[0]
let tend = time[length(time)-1]
let vrm = -1
meas tran vrm avg v(vring) from=$&tw to=$&tend
let vh = vrm/2
let t1 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=$&tw
let t2 = -1
meas tran t2 when v(ph0)=$&vh rise=2 td=$&tw
* the window: first to last rising crossing of PH0 after tstart, a whole number of cycles
let ta = -1
let tb = -1
let ncyc = 0
if (vrm > 0) & (t1 > 0) & (t2 > t1)
  meas tran ta when v(ph0)=$&vh rise=1 td=$&tw
  meas tran tb when v(ph0)=$&vh rise=LAST td=$&tw
  let ncyc = floor((tb - ta)/(t2 - t1) + 0.5)
end
if ncyc < 20
  let tb = -1
  echo "ERROR: fewer than 20 ring cycles after 30 ns of running ($&ncyc)"
  set ok = 0
end
let irun = -1
let vrun = -1
let va = -1
let vb = -1
if tb > ta
  meas tran irun avg ip from=$&ta to=$&tb
  meas tran vrun avg v(vring) from=$&ta to=$&tb
  meas tran va find v(vring) at=$&ta
  meas tran vb find v(vring) at=$&tb
end
if (irun <= 0) | (vrun <= 0) | (va <= 0) | (vb <= 0)
  echo "ERROR: running current not measured"
  set ok = 0
end
if $ok = 1
  let iload_ma = 1000*irun
  let iload_reset_ma = 1000*irst
  let vring_drift_mv = 1000*(vb - va)
  let ring_cycles = ncyc
  echo "iload_ma = $&iload_ma"
  echo "iload_reset_ma = $&iload_reset_ma"
  echo "vring_drift_mv = $&vring_drift_mv"
  echo "ring_cycles = $&ring_cycles"
  set ilrun = "$&irun"
  set ilrst = "$&irst"
  let rr = vrun/irun
  set rstep = "$&rr"
  let vmn = v(nvmin)[0]
  let vmx = v(nvmax)[0]
  set vmn = "$&vmn"
  set vmx = "$&vmx"
  let ts = v(ntstep)[0]
  set ts = "$&ts"
  let cnow = v(ncode)[0]
  let cfrom = 31 - cnow
  set cnow = "$&cnow"
  set cfrom = "$&cfrom"
* loop at the running current
  alter viset dc = $ilrun
  op
  let opdev = abs(v(vr2) - v(vset2))
  if opdev > 0.01
    echo "ERROR: the copy's operating point is off by $&opdev V"
    set ok = 0
  end
  ac dec 40 1 10g
  let tl = -v(vr2)/v(fb2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let ugf = -1
  let phu = 1
  let g10 = -1000
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=$&ugf
  meas ac g10 find tdb at=10
  if (ugf > 0) & (phu < 0.5) & (g10 > -999) & ($ok = 1)
    let pm_deg = 180 + phu
    let ugf_mhz = ugf/1e6
    set g_run = "$&g10"
    echo "pm_deg = $&pm_deg"
    echo "ugf_mhz = $&ugf_mhz"
  else
    echo "ERROR: loop gain at the running current has no unity crossing"
    set ok = 0
  end
* loop at the reset-state current
  alter viset dc = $ilrst
  op
  let opdev = abs(v(vr2) - v(vset2))
  if opdev > 0.01
    echo "ERROR: the copy's operating point is off by $&opdev V"
    set ok = 0
  end
  ac dec 40 1 10g
  let tl = -v(vr2)/v(fb2)
  let tdb = db(tl)
  let tph = 180/pi*cph(tl)
  let ugf = -1
  let phu = 1
  let g10 = -1000
  meas ac ugf when tdb=0 fall=1
  meas ac phu find tph at=$&ugf
  meas ac g10 find tdb at=10
  if (ugf > 0) & (phu < 0.5) & (g10 > -999) & ($ok = 1)
    let pm_reset_deg = 180 + phu
    let ugf_reset_mhz = ugf/1e6
    echo "pm_reset_deg = $&pm_reset_deg"
    echo "ugf_reset_mhz = $&ugf_reset_mhz"
    if $?g_run
      let dc_gain_db = g10
      if $g_run < g10
        let dc_gain_db = $g_run
      end
      echo "dc_gain_db = $&dc_gain_db"
    end
  else
    echo "ERROR: loop gain at the reset-state current has no unity crossing"
  end
end
* ---- part 3: the step from the other end of the range into this code, the macro off
if $ok = 1
  alterparam mon = 0
  alterparam cl = 1
  alterparam il = 0
  alterparam rl = $rstep
  alterparam ca = $cfrom
  alterparam cb = $cnow
  reset
  tran 0.1n 420n
  let vfin = -1
  meas tran vfin avg v(vr2) from=400n to=420n
  let npt = length(time)
  let outside = abs(v(vr2) - vfin) gt 1.6e-3
  let idx = vector(npt)
  let lastout = vecmax(outside * idx)
  let tin = time[lastout + 1]
  if (vfin > 0) & (lastout > 0) & (lastout < npt - 2) & (tin > $ts)
    let settle_ns = 1e9*(tin - $ts)
    echo "settle_ns = $&settle_ns"
  else
    echo "ERROR: step $cfrom -> $cnow: no settling found"
  end
* ---- part 4: line regulation with the sink at the running current (no resistor)
  alterparam rl = 1e12
  alterparam il = $ilrun
  alterparam ca = $cnow
  reset
  dc vvdd2 $vmn $vmx 0.24
  let np = length(v(vr2))
  if np = 2
    let dvring_mv = 1000*abs(v(vr2)[1] - v(vr2)[0])
    echo "dvring_mv = $&dvring_mv"
  else
    echo "ERROR: line sweep gave $&np points"
  end
end
.endc
.end

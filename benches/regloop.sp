* regloop: the regulator's loop at the corner and trim code `code`.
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
* 2. Loop. A separate shard_reg (its own shard_dac on the same code pins, so its vset node has the
*    DAC's real source impedance; its own 10 uA; its own decap inside shard_reg) is loaded by a DC
*    current sink, no load conductance. The sink is I = Iset x tanh(v/50 mV): exactly Iset at the
*    rail (its conductance there is Iset/50mV x sech^2(14) = 1e-13 S) and zero only near 0 V, so the
*    operating point converges; an ideal sink with the DAC copy failed every homotopy at ss_cold
*    (doc/design-notes.md). Iset is the voltage of a bench source, set by `alter` from the figures of
*    part 1 (not a typed-in number); an explicit operating point is checked (copy within 10 mV of its
*    vset) before each ac analysis. The loop is opened at fb by an L-C break (1 MH from vring to
*    fb closes it at DC, 1 F from fb to the test source drives it at AC; fb is a gate, so the break
*    loads nothing). Loop gain T = -v(vring)/v(fb).
* Prints: iload_ma, iload_reset_ma, vring_drift_mv, ring_cycles, pm_deg (running current),
* ugf_mhz, pm_reset_deg, ugf_reset_mhz, dc_gain_db (T at 10 Hz, the lower of the two currents).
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

* supply with 0.5 Ohm source resistance; DAC reference through 10 Ohm; 10 uA into each IBIAS pin
Vvdd vdds 0 {vdd}
Rvdd vdds vdd 0.5
Vvref vrefs 0 {vref}
Rvref vrefs vref 10
Ibias vdd ibias {ibias}
* RST: VDD-level, high from the start, falls at trel with a 50 ps edge, 1 kOhm source
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k
* code pins: VDD-level logic through 1 kOhm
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

* part 1: the macro, 20 fF cap_cmim on each PH (3.6 um x 3.6 um)
Xdut vdd 0 vref ibias rst c0 c1 c2 c3 c4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring trim_en trim_clk
+ shard_top
* trim_en: VDD-level logic, tied low (trim off) through 1 kOhm
Vten tens 0 0
Rten tens trim_en 1k
* trim_clk: the trim counter's first flip-flop (toggling) and 5 fF of wire
XFtc tcq tcqn trim_clk tcqn vdd vdd 0 sg13g2_dfrbp_1
Ctcw trim_clk 0 5f
.include ph_loads.sp

* part 2: the loop copy. The sink is off during the transient (the copy idles unloaded, which
* keeps the first operating point easy: with 1 mA there it failed every homotopy at ss_cold,
* code 31) and is set by alter before each ac analysis.
Ibias2 vdd ibias2 {ibias}
Xdac2 vref c0 c1 c2 c3 c4 vset2 vdd 0 shard_dac
Xreg2 vset2 fb2 vr2 ibias2 vdd 0 shard_reg
* the sink: 1 V on niset is 1 A
Viset niset 0 dc 0
Bload vr2 0 I = v(niset) * tanh(v(vr2)/0.05)
Lbrk vr2 fb2 1e6
Cbrk fb2 inj 1
Vinj inj 0 dc 0 ac 1
* the window's start as a node the control section can read
Vtstart ntstart 0 {tstart}

.save v(vring) v(ph0) v(xdut.vset) @n.xdut.xreg.xmp.nsg13_lv_pmos[ids] v(vr2) v(fb2) v(vset2)
+ v(ntstart)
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
let va = -1
let vb = -1
if tb > ta
  meas tran irun avg ip from=$&ta to=$&tb
  meas tran va find v(vring) at=$&ta
  meas tran vb find v(vring) at=$&tb
end
if (irun <= 0) | (va <= 0) | (vb <= 0)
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
.endc
.end

* regstep: the regulator's code-step settling and its line regulation, at the corner.
* 1. Load. shard_top on transistors (as in regloop), from its operating point with RST high, RST
*    released at trel; the ring's running current is the pass device's average channel current over
*    a whole number (>= 20) of PH0 cycles starting at tstart, 30 ns after release, with the rail's
*    mean over the same cycles. Run once at code 0 and once at code 31 (alterparam cm).
* 2. Step. shard_dac + shard_reg (fb tied to vring, as in shard_top) on their own supply, the
*    macro's supply now off (mon = 0, so the idle macro costs nothing). The load is a resistor drawn
*    from part 1 so that it takes the ring's running current at the final code: 0 -> 31 with
*    R = V31/I31, then 31 -> 0 with R = V0/I0. The code pins of the DAC step at tstep through
*    1 kOhm with 50 ps edges. settle_ns: from the code edge to the last sample of vring outside
*    +-LSB/4 (1.6 mV) of its final value (the mean of the last 20 ns, 400 ns after the step).
* 3. Line. The same regulator with a DC current sink equal to the running current (no resistor, so
*    no load conductance is credited; the sink is I = Iset x tanh(v/50 mV), see below), its supply
*    swept from vdd_min to vdd_max at DC, at code 0 and at code 31: dvring_mv is the larger
*    |vring(vdd_max) - vring(vdd_min)|.
* Prints: iload0_ma, iload31_ma, settle_up_ns, settle_down_ns, settle_ns, dvring0_mv, dvring31_mv,
* dvring_mv.
.include ../spice/shard_top.sp

* macro on (1) or off (0); macro code; step codes from ca to cb; load resistor and DC sink
.param mon=1 cm=0 ca=0 cb=31 rl=1e12 il=0
.param tstep=20n
* part 1: 30 ns of ring after release (the rail's recovery, see regloop), then 20 cycles and 2
* spare at the slowest ring (0.536 GHz at ss_cold, code 0): tstop = tstart + 22 periods there
.param trel=2n
.param tstart={trel + 30n}
.param tstop=74n
.param m0={floor(cm/1)-2*floor(cm/2)}
.param m1={floor(cm/2)-2*floor(cm/4)}
.param m2={floor(cm/4)-2*floor(cm/8)}
.param m3={floor(cm/8)-2*floor(cm/16)}
.param m4={floor(cm/16)-2*floor(cm/32)}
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

* DAC reference: 1.0 V through 10 Ohm, shared
Vvref vrefs 0 {vref}
Rvref vrefs vref 10

* part 1: the macro, supply through 0.5 Ohm, 10 uA bias, RST through 1 kOhm, code pins through 1 kOhm
Vvddm vddms 0 {vdd*mon}
Rvddm vddms vddm 0.5
Ibiasm vddm ibiasm {ibias*mon}
Vrst rsts 0 pwl(0 {vdd*mon} {trel} {vdd*mon} {trel+50p} 0)
Rrst rsts rst 1k
Vm0 m0s 0 {vdd*mon*m0}
Vm1 m1s 0 {vdd*mon*m1}
Vm2 m2s 0 {vdd*mon*m2}
Vm3 m3s 0 {vdd*mon*m3}
Vm4 m4s 0 {vdd*mon*m4}
Rm0 m0s cm0 1k
Rm1 m1s cm1 1k
Rm2 m2s cm2 1k
Rm3 m3s cm3 1k
Rm4 m4s cm4 1k
Xdut vddm 0 vref ibiasm rst cm0 cm1 cm2 cm3 cm4 ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring trim_en trim_clk
+ shard_top
* trim_en: VDD-level logic, tied low (trim off) through 1 kOhm
Vten tens 0 0
Rten tens trim_en 1k
* trim_clk: the trim counter's first flip-flop (toggling) and 5 fF of wire
XFtc tcq tcqn trim_clk tcqn vddm vddm 0 sg13g2_dfrbp_1
Ctcw trim_clk 0 5f
.include ph_loads.sp

* parts 2 and 3: DAC and regulator on their own supply (0.5 Ohm), code pins step ca -> cb at tstep
Vvdd2 vdd2s 0 {vdd}
Rvdd2 vdd2s vdd2 0.5
Ibias2 vdd2 ibias2 {ibias}
Vc0 c0s 0 pwl(0 {vdd*a0} {tstep} {vdd*a0} {tstep+50p} {vdd*d0})
Vc1 c1s 0 pwl(0 {vdd*a1} {tstep} {vdd*a1} {tstep+50p} {vdd*d1})
Vc2 c2s 0 pwl(0 {vdd*a2} {tstep} {vdd*a2} {tstep+50p} {vdd*d2})
Vc3 c3s 0 pwl(0 {vdd*a3} {tstep} {vdd*a3} {tstep+50p} {vdd*d3})
Vc4 c4s 0 pwl(0 {vdd*a4} {tstep} {vdd*a4} {tstep+50p} {vdd*d4})
Rc0 c0s c0 1k
Rc1 c1s c1 1k
Rc2 c2s c2 1k
Rc3 c3s c3 1k
Rc4 c4s c4 1k
Xdac2 vref c0 c1 c2 c3 c4 vset2 vdd2 0 shard_dac
Xreg2 vset2 vr2 vr2 ibias2 vdd2 0 shard_reg
Rload vr2 0 {rl}
* DC sink I = il x tanh(v/50 mV): exactly il at the rail (no conductance, 1e-13 S), zero only near
* 0 V so the operating point converges (an ideal sink with the DAC in front failed at ss_cold)
Viset niset 0 dc {il}
Bsink vr2 0 I = v(niset) * tanh(v(vr2)/0.05)
* the ends of the supply range and the window's start, as nodes the control section can read
Vvmin nvmin 0 {vdd_min}
Vvmax nvmax 0 {vdd_max}
Vtstart ntstart 0 {tstart}

.save v(vring) v(ph0) @n.xdut.xreg.xmp.nsg13_lv_pmos[ids] v(vr2) v(nvmin) v(nvmax) v(ntstart)
* part 1's runs (`run`), at the 5 ps step of regloop
.tran 5p {tstop}

.control
set ok = 1
* ---- part 1: running current at code 0 and at code 31 (the macro on)
* code 0
alterparam cm = 0
reset
run
let ip = @n.xdut.xreg.xmp.nsg13_lv_pmos[ids]
let tw = v(ntstart)[0]
let tend = time[length(time)-1]
let vrm = -1
meas tran vrm avg v(vring) from=$&tw to=$&tend
let vh = vrm/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=$&tw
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
  echo "ERROR: code 0: fewer than 20 ring cycles after 30 ns of running"
  set ok = 0
end
let irun = -1
let vrun = -1
if tb > ta
  meas tran irun avg ip from=$&ta to=$&tb
  meas tran vrun avg v(vring) from=$&ta to=$&tb
end
if (irun > 0) & (vrun > 0)
  let rr = vrun/irun
  set i0 = "$&irun"
  set r0 = "$&rr"
else
  echo "ERROR: code 0: running current not measured"
  set ok = 0
end
* code 31
alterparam cm = 31
reset
run
let ip = @n.xdut.xreg.xmp.nsg13_lv_pmos[ids]
let tw = v(ntstart)[0]
let tend = time[length(time)-1]
let vrm = -1
meas tran vrm avg v(vring) from=$&tw to=$&tend
let vh = vrm/2
let t1 = -1
let t2 = -1
meas tran t1 when v(ph0)=$&vh rise=1 td=$&tw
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
  echo "ERROR: code 31: fewer than 20 ring cycles after 30 ns of running"
  set ok = 0
end
let irun = -1
let vrun = -1
if tb > ta
  meas tran irun avg ip from=$&ta to=$&tb
  meas tran vrun avg v(vring) from=$&ta to=$&tb
end
if (irun > 0) & (vrun > 0)
  let rr = vrun/irun
  set i31 = "$&irun"
  set r31 = "$&rr"
else
  echo "ERROR: code 31: running current not measured"
  set ok = 0
end
if $ok = 0
  echo "ERROR: no load current, no step or line figures"
  quit 1
end
let iload0_ma = 1000*$i0
let iload31_ma = 1000*$i31
echo "iload0_ma = $&iload0_ma"
echo "iload31_ma = $&iload31_ma"
let vmn = v(nvmin)[0]
let vmx = v(nvmax)[0]
set vmn = "$&vmn"
set vmx = "$&vmx"
* ---- part 2: code steps with the resistor load, the macro off
alterparam mon = 0
alterparam il = 0
* step 0 -> 31, load r31
alterparam ca = 0
alterparam cb = 31
alterparam rl = $r31
reset
tran 0.1n 420n
let vfin = -1
meas tran vfin avg v(vr2) from=400n to=420n
let npt = length(time)
let outside = abs(v(vr2) - vfin) gt 1.6e-3
let idx = vector(npt)
let lastout = vecmax(outside * idx)
let tin = time[lastout + 1]
if (vfin > 0) & (lastout > 0) & (lastout < npt - 2) & (tin > 20e-9)
  let settle_up_ns = 1e9*(tin - 20e-9)
  set settle_up_ns = "$&settle_up_ns"
else
  echo "ERROR: step 0 -> 31: no settling found"
  set ok = 0
end
* step 31 -> 0, load r0
alterparam ca = 31
alterparam cb = 0
alterparam rl = $r0
reset
tran 0.1n 420n
let vfin = -1
meas tran vfin avg v(vr2) from=400n to=420n
let npt = length(time)
let outside = abs(v(vr2) - vfin) gt 1.6e-3
let idx = vector(npt)
let lastout = vecmax(outside * idx)
let tin = time[lastout + 1]
if (vfin > 0) & (lastout > 0) & (lastout < npt - 2) & (tin > 20e-9)
  let settle_down_ns = 1e9*(tin - 20e-9)
  set settle_down_ns = "$&settle_down_ns"
else
  echo "ERROR: step 31 -> 0: no settling found"
  set ok = 0
end
if $ok = 1
  let settle_up_ns = $settle_up_ns
  let settle_down_ns = $settle_down_ns
  let settle_ns = settle_up_ns
  if settle_down_ns > settle_ns
    let settle_ns = settle_down_ns
  end
  echo "settle_up_ns = $&settle_up_ns"
  echo "settle_down_ns = $&settle_down_ns"
  echo "settle_ns = $&settle_ns"
end
* ---- part 3: line regulation with the DC sink (no resistor), vdd_min -> vdd_max
alterparam rl = 1e12
set ok3 = 1
* line regulation at code 0
alterparam ca = 0
alterparam cb = 0
alterparam il = $i0
reset
dc vvdd2 $vmn $vmx 0.24
let np = length(v(vr2))
if np = 2
  let dv = 1000*(v(vr2)[1] - v(vr2)[0])
  set dv0 = "$&dv"
else
  echo "ERROR: line sweep at code 0 gave $&np points"
  set ok3 = 0
end
* line regulation at code 31
alterparam ca = 31
alterparam cb = 31
alterparam il = $i31
reset
dc vvdd2 $vmn $vmx 0.24
let np = length(v(vr2))
if np = 2
  let dv = 1000*(v(vr2)[1] - v(vr2)[0])
  set dv31 = "$&dv"
else
  echo "ERROR: line sweep at code 31 gave $&np points"
  set ok3 = 0
end
if $ok3 = 1
  let dvring0_mv = $dv0
  let dvring31_mv = $dv31
  let dvring_mv = abs(dvring0_mv)
  if abs(dvring31_mv) > dvring_mv
    let dvring_mv = abs(dvring31_mv)
  end
  echo "dvring0_mv = $&dvring0_mv"
  echo "dvring31_mv = $&dvring31_mv"
  echo "dvring_mv = $&dvring_mv"
end
.endc
.end

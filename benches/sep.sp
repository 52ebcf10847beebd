* sep: the stage's delay against the separation of its inputs (Charlie effect and hump), closed loop
*
* Stage i's inputs are its request a = q(i-1) and its acknowledge b = qb(i+1). In the locked ring the
* acknowledge comes first and the request S later, and the stage fires D after the later input:
*   S = t_a - t_b, both at VRING/2 (acknowledge first: S > 0); D = later input -> (q - qb) = 0.
* Post script measure/sep.py: charlie_ps, hump_ps, the curve, the cross-check on the ring's pairs.
*
* 1. Ring lock transient: shard_core (ring and ten tap buffers) with 20 fF cap_cmim on every PH, on
*    its own 0.80 V rail; RST from VDD released at 1 ns through 1 kOhm with a 50 ps edge; 60 ns.
*    Every stage's (S, D), cycle by cycle, is the cross-check (sep_ring.raw); the locked ring's node
*    voltages are the chain's starting state.
* 2. Chain: eight real shard_stage, i-4 .. i+3, every node loaded as in the ring (its neighbours'
*    input inverters, a tap buffer into 1.5 fF + 20 fF, a shard_tokrst with its gates at VSS). All its nodes start from the locked ring's, 510 degrees before stage i fires (.ic, set
*    from the ring run), so each stage brings the ring's own history into the measured firing. The
*    far inputs q(i-5) and q(i+4) come from stage-sized inverters driven by pulse sources (50 ps
*    edges, 1 kOhm), timed at run time to cross where the ring's own nodes cross.
*    Closed loop: stage i+2 is acknowledged by the real stage i+3, one stage delay after i+2 fires,
*    so stage i+1 dips one stage delay after it fires and weakens stage i's acknowledge, as in the
*    ring (the paper's hump). After that nothing more is driven: in the five-stage ring, stage i+3
*    is stage i-2, and its next move waits for stage i's own request.
*    Why four stages upstream: with two, the driven ends' clean edges (no dips) moved stage i's
*    firing by 2-4 ps against the ring; the acknowledge side is kept to three so that the sweep can
*    still make the acknowledge late (each further stage absorbs about 60 ps of a late token).
* 3. The sweep moves one upstream or downstream source edge, one run each, into sep_sweep.raw:
*      dk > 0: the token that brings the acknowledge (q(i+4) rising) is late: S from ~58 ps down
*              through 0;
*      du > 0: the request wave (q(i-5) rising) is late: S from ~58 ps up until the chain stops
*              holding.
* The falling token is the mirror image of the rising one (every q/qb pair swapped: the stage, its
* loads and the drivers are symmetric), so the same runs give it from the complementary nodes.
*
* Bench rails: a 0.80 V source through 0.1 Ohm (the regulator's closed-loop output resistance) with
* a 9.6 pF cap_cmim decap (80 x 80 um), one for the ring and one for the chain. With 1 Ohm the chain,
* whose held stages draw more static current than the ring, sat 1.3 mV lower and ran 0.5 ps a stage
* slower than the ring it copies.
* Run: signoff sim signoff/shard.toml sep --corner tt

.include ../spice/shard_stage.sp
.include ../spice/shard_tokrst.sp
.include ../spice/shard_tapbuf.sp

.param vring=0.80
* RST release of the ring run; 1 s holds the ring in reset while the chain runs
.param trst=1n
* driver pulse edge; driver delay from pulse midpoint to the driven pair's differential crossing
* (start values: the run calibrates them)
.param tedge=50p tdrvu=85p tdrvd=82p
.param lu={tdrvu+tedge/2} ld={tdrvd+tedge/2}
* driven crossings after the snapshot, set from the ring run: q(i-5) rises at tu (the request wave);
* q(i+4) rises at td1 (the token that acknowledges i+1 through i+2) and falls at td2 (the next
* token, which makes i+2 acknowledge i+1). du, dk: the sweep's shifts.
.param tu=240p td1=124p td2=410p du=0 dk=0
* starting state: ring node voltages (n0..n9) and tap buffer first-stage outputs (m_j on n_j)
.param ic_n0=0 ic_n1=0 ic_n2=0 ic_n3=0 ic_n4=0 ic_n5=0.8 ic_n6=0.8 ic_n7=0.8 ic_n8=0.8 ic_n9=0.8
.param ic_m0=0.8 ic_m1=0.8 ic_m2=0.8 ic_m3=0.8 ic_m4=0.8 ic_m5=0 ic_m6=0 ic_m7=0 ic_m8=0 ic_m9=0

* ------------------------------------------------------------------------------------------------
* 1. the ring
Vrr vrrs 0 {vring}
Rrr vrrs vrr 0.1
Xdcr vrr 0 cap_cmim w=80u l=80u
Vrst rsts 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
Rrst rsts rst 1k
Xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vrr 0 shard_core
.include ph_loads.sp

* ------------------------------------------------------------------------------------------------
* 2. the chain. Nodes by position: q0/qb0 is stage i, qm1 = q(i-1), qp1 = q(i+1), ...
* Ring stage 2 plays stage i, so position r is ring stage (2 + r) mod 5.
Vcr vcrs 0 {vring}
Rcr vcrs vr 0.1
Xdcc vr 0 cap_cmim w=80u l=80u
*       a    ab    b     bb   q    qb
Xsm4   qm5  qbm5  qbm3  qm3  qm4  qbm4  vr 0 shard_stage
Xsm3   qm4  qbm4  qbm2  qm2  qm3  qbm3  vr 0 shard_stage
Xsm2   qm3  qbm3  qbm1  qm1  qm2  qbm2  vr 0 shard_stage
Xsm1   qm2  qbm2  qb0   q0   qm1  qbm1  vr 0 shard_stage
Xs0    qm1  qbm1  qbp1  qp1  q0   qb0   vr 0 shard_stage
Xsp1   q0   qb0   qbp2  qp2  qp1  qbp1  vr 0 shard_stage
Xsp2   qp1  qbp1  qbp3  qp3  qp2  qbp2  vr 0 shard_stage
Xsp3   qp2  qbp2  qbp4  qp4  qp3  qbp3  vr 0 shard_stage

* what a ring node carries besides the stages: reset devices (off), a tap buffer into 1.5 fF of wire
* and 20 fF. No node wire: the schematic's pre-layout junction areas are larger than the drawn ones
* by about the extracted node wire (18 fF), and the extracted core and the schematic without wire
* run within 0.2% of each other (lock bench, tt, code 16).
.subckt sep_nodeload q qb vr vss
Xr    q  qb  vss vss vr vss shard_tokrst
Xtq   q  tq  vr vss shard_tapbuf
Xtqb  qb tqb vr vss shard_tapbuf
Cwtq  tq  vss 1.5f
Cwtqb tqb vss 1.5f
XCtq  tq  vss cap_cmim w=3.6u l=3.6u
XCtqb tqb vss cap_cmim w=3.6u l=3.6u
.ends sep_nodeload
XLm5 qm5 qbm5 vr 0 sep_nodeload
XLm4 qm4 qbm4 vr 0 sep_nodeload
XLm3 qm3 qbm3 vr 0 sep_nodeload
XLm2 qm2 qbm2 vr 0 sep_nodeload
XLm1 qm1 qbm1 vr 0 sep_nodeload
XL0  q0  qb0  vr 0 sep_nodeload
XLp1 qp1 qbp1 vr 0 sep_nodeload
XLp2 qp2 qbp2 vr 0 sep_nodeload
XLp3 qp3 qbp3 vr 0 sep_nodeload
XLp4 qp4 qbp4 vr 0 sep_nodeload

* a stage-sized inverter: the drivers, and the input inverters of the stages beyond the ends
.subckt sep_inv in out vr vss
XMp out in vr  vr  sg13_lv_pmos w=7.2u l=0.13u ng=2
XMn out in vss vss sg13_lv_nmos w=4u   l=0.2u  ng=2
.ends sep_inv
* i-5's b and bb inverters on qm4/qbm4, i+4's a and ab inverters on qp3/qbp3, each into about a
* ring node's capacitance
Xem4  qm4  em4  vr 0 sep_inv
Xebm4 qbm4 ebm4 vr 0 sep_inv
Xep3  qp3  ep3  vr 0 sep_inv
Xebp3 qbp3 ebp3 vr 0 sep_inv
Cem4  em4  0 30f
Cebm4 ebm4 0 30f
Cep3  ep3  0 30f
Cebp3 ebp3 0 30f

* the far inputs: stage-sized inverters from pulse sources through 1 kOhm.
* q(i-5) is low at the snapshot and rises at tu + du (the request wave), then holds;
* q(i+4) is low at the snapshot, rises at td1 + dk, falls at td2, then holds.
Xdu   uq   qm5  vr 0 sep_inv
Xdub  uqb  qbm5 vr 0 sep_inv
Xdd   dq   qp4  vr 0 sep_inv
Xddb  dqb  qbp4 vr 0 sep_inv
Vuq  uqs  0 pwl(0 {vring} {tu+du-lu} {vring} {tu+du-lu+tedge} 0)
Vuqb uqbs 0 pwl(0 0 {tu+du-lu} 0 {tu+du-lu+tedge} {vring})
Vdq  dqs  0 pwl(0 {vring} {td1+dk-ld} {vring} {td1+dk-ld+tedge} 0 {td2-ld} 0 {td2-ld+tedge} {vring})
Vdqb dqbs 0 pwl(0 0 {td1+dk-ld} 0 {td1+dk-ld+tedge} {vring} {td2-ld} {vring} {td2-ld+tedge} 0)
Ruq  uqs  uq  1k
Ruqb uqbs uqb 1k
Rdq  dqs  dq  1k
Rdqb dqbs dqb 1k

* the starting state: the ring's nodes 510 degrees before ring stage 2 (= i) fires rising
.ic v(qm5)={ic_n2} v(qbm5)={ic_n7} v(qm4)={ic_n3} v(qbm4)={ic_n8} v(qm3)={ic_n4} v(qbm3)={ic_n9}
+ v(qm2)={ic_n0} v(qbm2)={ic_n5} v(qm1)={ic_n1} v(qbm1)={ic_n6} v(q0)={ic_n2} v(qb0)={ic_n7}
+ v(qp1)={ic_n3} v(qbp1)={ic_n8} v(qp2)={ic_n4} v(qbp2)={ic_n9} v(qp3)={ic_n0} v(qbp3)={ic_n5}
+ v(qp4)={ic_n1} v(qbp4)={ic_n6}
+ v(xlm5.xtq.mid)={ic_m2} v(xlm5.xtqb.mid)={ic_m7} v(xlm4.xtq.mid)={ic_m3} v(xlm4.xtqb.mid)={ic_m8}
+ v(xlm3.xtq.mid)={ic_m4} v(xlm3.xtqb.mid)={ic_m9} v(xlm2.xtq.mid)={ic_m0} v(xlm2.xtqb.mid)={ic_m5}
+ v(xlm1.xtq.mid)={ic_m1} v(xlm1.xtqb.mid)={ic_m6} v(xl0.xtq.mid)={ic_m2} v(xl0.xtqb.mid)={ic_m7}
+ v(xlp1.xtq.mid)={ic_m3} v(xlp1.xtqb.mid)={ic_m8} v(xlp2.xtq.mid)={ic_m4} v(xlp2.xtqb.mid)={ic_m9}
+ v(xlp3.xtq.mid)={ic_m0} v(xlp3.xtqb.mid)={ic_m5} v(xlp4.xtq.mid)={ic_m1} v(xlp4.xtqb.mid)={ic_m6}

.control
* ---- 1. the ring's lock transient (5 ps steps: 0.1 ps on a stage delay)
tran 5p 60n
write sep_ring.raw v(xcore.n0) v(xcore.n1) v(xcore.n2) v(xcore.n3) v(xcore.n4) v(xcore.n5) v(xcore.n6) v(xcore.n7) v(xcore.n8) v(xcore.n9) v(vrr) v(rst)
* ---- the snapshot, 510 degrees before a late rising firing of ring stage 2, on a 1 ps grid
let dd2 = v(xcore.n2) - v(xcore.n7)
let dd1 = v(xcore.n1) - v(xcore.n6)
meas tran tfl when dd2=0 rise=last
meas tran tp1 when dd2=0 rise=1 td=20n
meas tran tp2 when dd2=0 rise=11 td=20n
let tper = (tp2 - tp1)/10
let tsnap = floor((tfl - 2*tper - 510/360*tper)*1e12)*1e-12
* ring stage 2 is q(i-5) and stage i, ring stage 1 is q(i+4) and q(i-1)
meas tran e1 when dd2=0 rise=1 td=$&tsnap
meas tran e2 when dd1=0 rise=1 td=$&tsnap
meas tran e3 when dd1=0 fall=1 td=$&tsnap
meas tran e4 when dd2=0 rise=2 td=$&tsnap
let x = e1 - tsnap
alterparam tu = $&x
set tuv = "$&x"
let x = e2 - tsnap
alterparam td1 = $&x
set td1v = "$&x"
let x = e3 - tsnap
alterparam td2 = $&x
let x = e4 - tsnap
echo "sep: ring period $&tper s; ring stage 2 fires $&x s after the snapshot"
foreach k 0 1 2 3 4 5 6 7 8 9
  meas tran icv find v(xcore.n{$k}) at=$&tsnap
  alterparam ic_n{$k} = $&icv
end
* shard_core's tap buffer k sits on PH k = n0 n8 n1 n9 n2 n5 n3 n6 n4 n7
meas tran icv find v(xcore.xt0.mid) at=$&tsnap
alterparam ic_m0 = $&icv
meas tran icv find v(xcore.xt2.mid) at=$&tsnap
alterparam ic_m1 = $&icv
meas tran icv find v(xcore.xt4.mid) at=$&tsnap
alterparam ic_m2 = $&icv
meas tran icv find v(xcore.xt6.mid) at=$&tsnap
alterparam ic_m3 = $&icv
meas tran icv find v(xcore.xt8.mid) at=$&tsnap
alterparam ic_m4 = $&icv
meas tran icv find v(xcore.xt5.mid) at=$&tsnap
alterparam ic_m5 = $&icv
meas tran icv find v(xcore.xt7.mid) at=$&tsnap
alterparam ic_m6 = $&icv
meas tran icv find v(xcore.xt9.mid) at=$&tsnap
alterparam ic_m7 = $&icv
meas tran icv find v(xcore.xt1.mid) at=$&tsnap
alterparam ic_m8 = $&icv
meas tran icv find v(xcore.xt3.mid) at=$&tsnap
alterparam ic_m9 = $&icv
alterparam trst = 1
* ---- driver timing: three short runs, each moving the pulses by the crossing error
set tdu = 85e-12
set tdd = 82e-12
foreach pass 1 2 3
  alterparam tdrvu = $tdu
  alterparam tdrvd = $tdd
  reset
  tran 2p 0.4n
  let ddu = v(qm5) - v(qbm5)
  let ddd = v(qp4) - v(qbp4)
  meas tran cu when ddu=0 rise=1
  meas tran cd when ddd=0 rise=1
  let x = $tdu + (cu - $tuv)
  set tdu = "$&x"
  let x = $tdd + (cd - $td1v)
  set tdd = "$&x"
end
echo "sep: driver delays $tdu s (request side) $tdd s (acknowledge side)"
alterparam tdrvu = $tdu
alterparam tdrvd = $tdd
* ---- 3. the sweep, one plot a run. dk: S from the ring's value down through 0 (finer where S moves
* fast; below 60 ps of dk the late token is absorbed by i+3 and i+2 and S moves by under 1 ps, which
* only interleaves points); du: S up from the ring's value in 5 ps steps until the chain no longer
* holds
set appendwrite
foreach v 0 60p 80p 90p 100p 105p 110p 115p 120p 122.5p 125p 127.5p 130p 132.5p 135p 137.5p 140p
  alterparam dk = $v
  reset
  tran 2p 1.35n
  write sep_sweep.raw v(qm1) v(qbm1) v(q0) v(qb0) v(qp1) v(qbp1) v(vr)
end
alterparam dk = 0
foreach v 5p 10p 15p 20p 25p 30p 35p 40p 45p 50p 55p 60p 65p 70p 75p 80p 85p 90p 95p 100p 105p 110p 115p 120p 125p 130p 135p 140p 145p 150p 155p 160p 165p 170p 175p
  alterparam du = $v
  reset
  tran 2p 1.35n
  write sep_sweep.raw v(qm1) v(qbm1) v(q0) v(qb0) v(qp1) v(qbp1) v(vr)
end
.endc
.end

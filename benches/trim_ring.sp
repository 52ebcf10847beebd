* trim_ring: the extracted core on a bench rail at five rails across the trim range, for the model
* Each rail is a run from the reset operating point, RST released at trel. f is PH0's over 20 cycles
* from 20 ns (checked against PH1, a tap of another stage), the current is the rail source's over the same cycles. The run
* at 0.80 V goes on to 145 ns and is written for the ten phase offsets (measure/, as the mc bench).
* Echoes one line a rail: "ring VRAIL F_HZ F1_HZ I_A".
.param vr=0.80
.param trel=2n

* ring rail: a bench source through 0.5 Ohm with the regulator's 15 pF of cap_cmim
Vring vrings 0 {vr}
Rring vrings vring 0.5
XCd1 vring 0 cap_cmim w=50u l=50u
XCd2 vring 0 cap_cmim w=50u l=50u
XCd3 vring 0 cap_cmim w=50u l=50u
XCd4 vring 0 cap_cmim w=50u l=50u

* RST and the VDD it is referred to
Vvdd vdd 0 {vdd}
Vrst rsts 0 pwl(0 {vdd} {trel} {vdd} {trel+50p} 0)
Rrst rsts rst 1k

Xdut ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vring 0 shard_core
.include ph_loads.sp

* the trim clock's input buffers on PH0 and PH5 and their input stage alone on the rest, as in
* shard_top, with trim off
Vten ten 0 0
Xpl0 ph0 nc0 ten vring 0 shard_phload
Xpl1 ph1 nc1 ten vring 0 shard_phin
Xpl2 ph2 nc2 ten vring 0 shard_phin
Xpl3 ph3 nc3 ten vring 0 shard_phin
Xpl4 ph4 nc4 ten vring 0 shard_phin
Xpl5 ph5 nc5 ten vring 0 shard_phload
Xpl6 ph6 nc6 ten vring 0 shard_phin
Xpl7 ph7 nc7 ten vring 0 shard_phin
Xpl8 ph8 nc8 ten vring 0 shard_phin
Xpl9 ph9 nc9 ten vring 0 shard_phin

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
+ i(vring)
.tran 10p 60n

.control
foreach rail 0.70 0.75 0.85 0.90 0.80
  alterparam vr = $rail
  reset
  * a failed operating point stops the run here instead of turning into a transient one
  op
  if $rail = 0.80
    tran 10p 145n
  else
    tran 10p 60n
  end
  let vrm = -1
  meas tran vrm avg v(vring) from=20n to=60n
  let vh = vrm/2
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when v(ph0)=$&vh rise=1 td=20n
  meas tran tb when v(ph0)=$&vh rise=21 td=20n
  meas tran tc when v(ph1)=$&vh rise=1 td=20n
  meas tran td when v(ph1)=$&vh rise=21 td=20n
  let irail = 0
  if (ta > 0) & (tb > ta) & (tc > 0) & (td > tc)
    meas tran irail avg i(vring) from=$&ta to=$&tb
    let f0 = 20/(tb - ta)
    let f1 = 20/(td - tc)
    let iring = -irail
    echo "ring $rail $&f0 $&f1 $&iring"
  else
    echo "ERROR: rail $rail: fewer than 21 PH0 or PH1 cycles after 20 ns"
  end
end
write trim_ring.raw v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(vring) v(rst) v(vdd)
.endc
.end

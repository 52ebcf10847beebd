* shard_div2: divide-by-2 on the ring rail, two differential clocked-CMOS latches
.subckt shard_div2 ck ckb q qb en vr vss
* Each latch is a pair of clocked inverters over shared clock devices four times the data
* devices, so a write is nearly as fast as one unstacked inverter. The writes pull down through
* a foot. With en low the feet are off and both clocks are high (shard_phload, or the NAND
* outputs of the stage before), so nothing writes and the keepers hold the reset state.

* master, transparent while ck is high and ckb low: m = sb
XMmc  mt  ck  vm  vss sg13_lv_nmos w=0.9u  l=0.13u ng=3
XMmcp mh  ckb vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=4
XMmn  mb  sb  mt  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMmp  mb  sb  mh  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XMmnb m   s   mt  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMmpb m   s   mh  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3

* slave, transparent while ckb is high and ck low: s = m
XMsc  st  ckb vsl vss sg13_lv_nmos w=0.9u  l=0.13u ng=3
XMscp sh  ck  vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=4
XMsn  sb  m   st  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMsp  sb  m   sh  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XMsnb s   mb  st  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMspb s   mb  sh  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3

* feet, VDD-level gate, one for each latch
* A shared foot would join the master's high node to the slave's low node through two on clock
* devices while en is low, a 10 uA path.
XMfm  vm  en  vss vss sg13_lv_nmos w=2u    l=0.13u ng=2
XMfs  vsl en  vss vss sg13_lv_nmos w=2u    l=0.13u ng=2

* keepers, against leakage only; NMOS long so that the reset beats them
XMk1p m   mb  vr  vr  sg13_lv_pmos w=0.15u l=0.3u  ng=1
XMk1n m   mb  vss vss sg13_lv_nmos w=0.15u l=0.5u  ng=1
XMk2p mb  m   vr  vr  sg13_lv_pmos w=0.15u l=0.3u  ng=1
XMk2n mb  m   vss vss sg13_lv_nmos w=0.15u l=0.5u  ng=1
XMk3p s   sb  vr  vr  sg13_lv_pmos w=0.15u l=0.3u  ng=1
XMk3n s   sb  vss vss sg13_lv_nmos w=0.15u l=0.5u  ng=1
XMk4p sb  s   vr  vr  sg13_lv_pmos w=0.15u l=0.3u  ng=1
XMk4n sb  s   vss vss sg13_lv_nmos w=0.15u l=0.5u  ng=1

* reset while en is low: m and s high, a state the keepers then hold
* Each pull-up is five times the keeper NMOS it meets. At 3:1 the pair had a second state at
* ss_cold, 0.70 V, with m at 0.17 V and 4.9 uA through the fight.
XMrm  m   en  vr  vr  sg13_lv_pmos w=0.6u  l=0.13u ng=4
XMrs  s   en  vr  vr  sg13_lv_pmos w=0.6u  l=0.13u ng=4

* outputs q = s, qb = sb, both forced high while en is low
XMa1p qa  sb  vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMa2p qa  en  vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMa1n qa  sb  qn  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMa2n qn  en  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMa3p qc  qa  vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XMa3n qc  qa  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMa4p q   qc  vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XMa4n q   qc  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4
XMb1p qba s   vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMb2p qba en  vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1
XMb1n qba s   qbn vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMb2n qbn en  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMb3p qbc qba vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XMb3n qbc qba vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMb4p qb  qbc vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XMb4n qb  qbc vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4
.ends shard_div2

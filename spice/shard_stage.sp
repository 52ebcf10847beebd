* shard_stage: symmetric analog C-element, twelve transistors and none in series
.subckt shard_stage a ab b bb q qb vr vss
* NMOS at L = 0.2 um sit on the flat top of the kit's threshold roll-up: the fastest lv NMOS per
* um at 0.7-0.9 V, and a length error barely moves their current. PMOS at L = 0.13 um for speed.

* One gate finger a device (the keeper PMOS two), because Magic extracts every finger as its own
* device and the extracted core is in every sign-off run. The two input devices of a kind onto one
* node share one drain stripe (S - g - D - g - S), so each is given half of it besides its own end
* source. The model computes ad and as itself unless both are given, so all four are.

* input inverters onto q, from ab and bb
XMpab q  ab vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=1 ad=1.368p pd=7.58u as=2.448p ps=15.08u
XMnab q  ab vss vss sg13_lv_nmos w=4u    l=0.2u  ng=1 ad=0.76p  pd=4.38u as=1.36p  ps=8.68u
XMpbb q  bb vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=1 ad=1.368p pd=7.58u as=2.448p ps=15.08u
XMnbb q  bb vss vss sg13_lv_nmos w=4u    l=0.2u  ng=1 ad=0.76p  pd=4.38u as=1.36p  ps=8.68u

* input inverters onto qb, from a and b
XMpa  qb a  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=1 ad=1.368p pd=7.58u as=2.448p ps=15.08u
XMna  qb a  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=1 ad=0.76p  pd=4.38u as=1.36p  ps=8.68u
XMpb  qb b  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=1 ad=1.368p pd=7.58u as=2.448p ps=15.08u
XMnb  qb b  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=1 ad=0.76p  pd=4.38u as=1.36p  ps=8.68u

* keeper pair, 1.5 x an input inverter
XMkpq  q  qb vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknq  q  qb vss vss sg13_lv_nmos w=6u    l=0.2u  ng=1
XMkpqb qb q  vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknqb qb q  vss vss sg13_lv_nmos w=6u    l=0.2u  ng=1
.ends shard_stage

* shard_stage: symmetric analog C-element, twelve transistors and none in series
.subckt shard_stage a ab b bb q qb vr vss
* NMOS at L = 0.2 um sit on the flat top of the kit's threshold roll-up: the fastest lv NMOS per
* um at 0.7-0.9 V, and a length error barely moves their current. PMOS at L = 0.13 um for speed.

* input inverters onto q, from ab and bb
XMpab q  ab vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnab q  ab vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
XMpbb q  bb vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnbb q  bb vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2

* input inverters onto qb, from a and b
XMpa  qb a  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMna  qb a  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
XMpb  qb b  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnb  qb b  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2

* keeper pair, 1.5 x an input inverter
XMkpq  q  qb vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknq  q  qb vss vss sg13_lv_nmos w=6u    l=0.2u  ng=2
XMkpqb qb q  vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknqb qb q  vss vss sg13_lv_nmos w=6u    l=0.2u  ng=2
.ends shard_stage

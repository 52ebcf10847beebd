* shard_stage: one symmetric analog C-element, twelve transistors, none in series
.subckt shard_stage a ab b bb q qb vr vss
* input inverters onto q (from ab and bb)
XMpab q  ab vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnab q  ab vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
XMpbb q  bb vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnbb q  bb vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
* input inverters onto qb (from a and b)
XMpa  qb a  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMna  qb a  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
XMpb  qb b  vr  vr  sg13_lv_pmos w=7.2u  l=0.13u ng=2
XMnb  qb b  vss vss sg13_lv_nmos w=4u    l=0.2u  ng=2
* keeper pair, 1.5 x the input inverters at their own L
XMkpq  q  qb vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknq  q  qb vss vss sg13_lv_nmos w=6u    l=0.2u  ng=2
XMkpqb qb q  vr  vr  sg13_lv_pmos w=10.8u l=0.13u ng=2
XMknqb qb q  vss vss sg13_lv_nmos w=6u    l=0.2u  ng=2
.ends shard_stage

* shard_tokrst: token reset of one stage, the same on both nodes (gq, gqb at VDD level)
.subckt shard_tokrst q qb gq gqb vr vss
* pull-downs
XMnq  q  gq  vss vss sg13_lv_nmos w=4u  l=0.13u ng=2
XMnqb qb gqb vss vss sg13_lv_nmos w=4u  l=0.13u ng=2
* pull-ups
XMpq  q  gqbn vr vr  sg13_lv_pmos w=18u l=0.13u ng=4
XMpqb qb gqn  vr vr  sg13_lv_pmos w=18u l=0.13u ng=4
* gate inverters for the pull-ups
XMign gqn  gq  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMigp gqn  gq  vr  vr  sg13_lv_pmos w=0.45u l=0.13u
XMibn gqbn gqb vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMibp gqbn gqb vr  vr  sg13_lv_pmos w=0.45u l=0.13u
.ends shard_tokrst

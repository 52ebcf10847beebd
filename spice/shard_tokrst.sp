* shard_tokrst: token-reset devices of one stage, the same on every stage and both nodes
.subckt shard_tokrst q qb gq gqb vr vss
* gq high forces the stage to 0, gqb high to 1; shard_ring sets the pattern by wiring them to RST or VSS

* pull-downs, gated at VDD level
XMnq  q  gq  vss vss sg13_lv_nmos w=4u  l=0.13u ng=1
XMnqb qb gqb vss vss sg13_lv_nmos w=4u  l=0.13u ng=1

* pull-ups
* Stage 3's high node fights one input NMOS with its own PMOS and keeper, and the 20 um pull-up
* (two fingers of 10 um, the widest that models right) is what holds it within 10% of the rail.
* It is the largest fixed load on a node.
XMpq  q  gqbn vr vr  sg13_lv_pmos w=20u l=0.13u ng=2
XMpqb qb gqn  vr vr  sg13_lv_pmos w=20u l=0.13u ng=2

* pull-up gate inverters on the ring rail
XMign gqn  gq  vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMigp gqn  gq  vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=1
XMibn gqbn gqb vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMibp gqbn gqb vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=1
.ends shard_tokrst

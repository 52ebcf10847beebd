* shard_tapbuf: buffers one ring node onto a PH pin (20 fF), on VRING
.subckt shard_tapbuf in out vr vss
* first stage
XM1p mid in  vr  vr  sg13_lv_pmos w=2.2u  l=0.13u ng=2
XM1n mid in  vss vss sg13_lv_nmos w=2u    l=0.2u  ng=2
* second stage
XM2p out mid vr  vr  sg13_lv_pmos w=3.75u l=0.13u ng=2
XM2n out mid vss vss sg13_lv_nmos w=2.5u  l=0.13u ng=2
.ends shard_tapbuf

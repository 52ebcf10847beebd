* shard_tapbuf: buffers one ring node onto its PH pin (20 fF), on the ring rail
.subckt shard_tapbuf in out vr vss
* first stage
* Its mismatch reaches the tap's phase directly. The NMOS at L = 0.2 um, where a length error
* barely moves its current, took the random phase from 2.4 to 2.0 deg rms at the same load.
XM1p mid in  vr  vr  sg13_lv_pmos w=2.2u  l=0.13u ng=1
XM1n mid in  vss vss sg13_lv_nmos w=2u    l=0.2u  ng=1

* output stage
XM2p out mid vr  vr  sg13_lv_pmos w=3.75u l=0.13u ng=1
XM2n out mid vss vss sg13_lv_nmos w=2.5u  l=0.13u ng=1
.ends shard_tapbuf

* shard_phload: trim-clock input buffer on PH0 and PH5, which clock the divider (shard_phin alone on the rest)
.subckt shard_phload ph out en vr vss
* input stage, the same devices as on the other eight pins
Xin ph mid en vr vss shard_phin

* two inverters up to the divider's clock devices
* The small second stage loads mid lightly, so that mid still reaches both rails at 0.70 V
* ss_cold, where the input inverter only conducts near the ends of the PH swing.
XM2p mid2 mid vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XM2n mid2 mid vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XM3p out mid2 vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XM3n out mid2 vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4
.ends shard_phload

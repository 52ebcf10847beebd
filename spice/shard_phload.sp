* shard_phload: trim-clock input buffer on PH0 and PH5, which clock the divider (shard_phdummy on the rest)
.subckt shard_phload ph out en vr vss
* input inverter, footed by en
* Its two gates are all that the pin sees, 0.8 fF of switched charge next to 20 fF (1.2 uA more
* from the tap buffer at 1.93 GHz). With en low the foot is off and mid is held high, so a
* toggling PH draws nothing from the rail. 0.15 um fingers give the most current per fF here.
XM1p mid ph  vr  vr  sg13_lv_pmos w=0.6u  l=0.13u ng=4
XM1n mid ph  ft  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMft ft  en  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=2
* With en low this holds mid at the rail whatever PH's level; without it mid floated while PH was
* high and the macro's operating point did not converge (ss_hot, codes 0 and 31). Minimum size: it
* only fights leakage, and with en at VDD its gate is 0.2-0.6 V above its source, firmly off.
XMpu mid en  vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1

* two inverters up to the divider's clock devices
* The small second stage loads mid lightly, so that mid still reaches both rails at 0.70 V
* ss_cold, where the input inverter only conducts near the ends of the PH swing.
XM2p mid2 mid vr  vr  sg13_lv_pmos w=0.45u l=0.13u ng=3
XM2n mid2 mid vss vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XM3p out mid2 vr  vr  sg13_lv_pmos w=1.2u  l=0.13u ng=8
XM3n out mid2 vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=4
.ends shard_phload

* shard_phin: the trim clock's input stage on a PH pin; alone on the eight taps that don't clock the
* divider, and the first stage of shard_phload on PH0 and PH5, so that all ten pins see the same
* devices
.subckt shard_phin ph mid en vr vss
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
.ends shard_phin

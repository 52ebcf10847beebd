* shard_phdummy: the load of the trim clock's input buffer on a PH pin that does not clock the divider
.subckt shard_phdummy ph en vr vss
* The input stage of shard_phload, device for device, so that the pin sees the same two gates and
* the same held node behind them; the two stages after it drive only the divider, and on the eight
* taps that don't clock it they would draw current in trim mode for nothing.
XM1p mid ph  vr  vr  sg13_lv_pmos w=0.6u  l=0.13u ng=4
XM1n mid ph  ft  vss sg13_lv_nmos w=0.3u  l=0.13u ng=2
XMft ft  en  vss vss sg13_lv_nmos w=0.6u  l=0.13u ng=2
* holds mid at the rail while en is low, as in shard_phload
XMpu mid en  vr  vr  sg13_lv_pmos w=0.15u l=0.13u ng=1
.ends shard_phdummy

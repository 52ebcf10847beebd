* shard_top: the SHARD macro. Parent only: trim DAC -> ring-rail regulator -> core.
* Ports: supplies, the DAC reference and the bias, reset, the trim code pins (c0 = LSB), the ten
* phases (PHk at 36k degrees, each for a 20 fF load) and the regulated rail as a test pin.
.subckt shard_top vdd vss vref ibias rst c0 c1 c2 c3 c4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring
Xdac vref c0 c1 c2 c3 c4 vset vdd vss shard_dac
* fb is the regulator's feedback input, tied to the rail here; the loop bench opens it on a copy
Xreg vset vring vring ibias vdd vss shard_reg
Xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vring vss shard_core
.ends shard_top

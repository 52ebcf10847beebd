* shard_top: the SHARD macro. Parent only: trim DAC -> ring-rail regulator -> core, and the trim
* counter's front end (PH0 -> divide-by-4 -> level shifter -> trim_clk).
* Ports: supplies, the DAC reference and the bias, reset, the trim code pins (c0 = LSB), the ten
* phases (PHk at 36k degrees, each for a 20 fF load), the regulated rail as a test pin, trim_en
* (VDD logic, high = trim mode) and trim_clk (VDD logic, PH0 / 4).
.subckt shard_top vdd vss vref ibias rst c0 c1 c2 c3 c4
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 vring trim_en trim_clk
Xdac vref c0 c1 c2 c3 c4 vset vdd vss shard_dac
* fb is the regulator's feedback input, tied to the rail here; the loop bench opens it on a copy
Xreg vset vring vring ibias vdd vss shard_reg
Xcore ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vring vss shard_core

* trim clock inputs: the buffer on PH0 and PH5, which drive the divider, and its input stage alone
* on the other eight, so that all ten taps carry the same load
Xpl0 ph0 ck0 trim_en vring vss shard_phload
Xpl1 ph1 nc1 trim_en vring vss shard_phin
Xpl2 ph2 nc2 trim_en vring vss shard_phin
Xpl3 ph3 nc3 trim_en vring vss shard_phin
Xpl4 ph4 nc4 trim_en vring vss shard_phin
Xpl5 ph5 ck5 trim_en vring vss shard_phload
Xpl6 ph6 nc6 trim_en vring vss shard_phin
Xpl7 ph7 nc7 trim_en vring vss shard_phin
Xpl8 ph8 nc8 trim_en vring vss shard_phin
Xpl9 ph9 nc9 trim_en vring vss shard_phin

* prescaler: two divide-by-2 on the ring rail, then up to VDD
Xdiv1 ck0 ck5 d1 d1b trim_en vring vss shard_div2
Xdiv2 d1 d1b d2 d2b trim_en vring vss shard_div2
Xls d2 d2b trim_clk trim_en vdd vss shard_ls
.ends shard_top

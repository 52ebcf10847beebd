* shard_ls: the divided clock from the ring rail to VDD, held low while disabled
.subckt shard_ls in inb out en vdd vss
* cross-coupled pull-ups, each in series with a PMOS gated by its own side's input
* A VRING-high input leaves its series PMOS barely on (VSG 0.2-0.6 V), so a 0.7 V input NMOS
* wins easily; once the pair has flipped neither side conducts. The inputs need no rail pin.
XMni  x   in  lf  vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMnib xb  inb lf  vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMsi  x   in  xs  vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XMsib xb  inb xbs vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XMci  xs  xb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XMcib xbs x   vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
* foot: with trim off the divider holds both inputs high
XMlf  lf  en  vss vss sg13_lv_nmos w=2u   l=0.13u ng=2

* enable gate: NAND of xb and en, then the output inverter
XMgp1 y   xb  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XMgp2 y   en  vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=2
XMgn1 y   xb  yn  vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMgn2 yn  en  vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
XMop  out y   vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=8
XMon  out y   vss vss sg13_lv_nmos w=0.6u l=0.13u ng=4
.ends shard_ls

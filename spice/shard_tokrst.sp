* shard_tokrst: the token-initialisation devices of one ring stage. Identical on every stage and
* on both nodes; shard_ring sets the two-token pattern only by wiring gq and gqb to RST or to VSS.
*   gq  high: q is pulled to VSS and qb to VR (the stage is forced to 0)
*   gqb high: qb is pulled to VSS and q to VR (the stage is forced to 1)
*   both low: every device is off (run mode)
* gq and gqb are VDD-level logic (1.08-1.32 V); the local inverters on VR turn them into the
* gates of the pull-ups, so no second reset polarity has to be routed to the ring.
* Sizing: under reset the unfought stages (1, 3, 4) must sit within 10% of their rails while
* stages 0 and 2 fight their inputs and may sit anywhere. The worst held node is the high node of
* stage 3 (qb3): the NMOS of stage 3's b inverter (qb4 high) pulls it down, and when stage 2 loses
* its fight its a inverter turns against qb3 too; only PMOS hold it up, so the cell has pull-ups
* (NMOS pull-downs alone left it 25-46% low: docs/design-notes.md). Pull-ups of 9 um held 10.5% and
* 12.3% (typical, codes 16 and 31); 14 um, two input PMOS widths, holds 8.7% at code 31.
* The NMOS pull-down is gated at VDD and needs about one input NMOS width. Every device here
* loads a ring node: 14 um cost 2% of frequency against 9 um.
* L = 0.13 um: these devices only act under reset; their matching does not reach the phases.
.subckt shard_tokrst q qb gq gqb vr vss
XMnq  q  gq  vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
XMnqb qb gqb vss vss sg13_lv_nmos w=3.5u l=0.13u ng=2
XMpq  q  gqbn vr vr  sg13_lv_pmos w=14u l=0.13u ng=2
XMpqb qb gqn  vr vr  sg13_lv_pmos w=14u l=0.13u ng=2
* gate inverters for the pull-ups: minimum devices, they drive one gate each
XMign gqn  gq  vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMigp gqn  gq  vr  vr  sg13_lv_pmos w=0.45u l=0.13u
XMibn gqbn gqb vss vss sg13_lv_nmos w=0.3u  l=0.13u
XMibp gqbn gqb vr  vr  sg13_lv_pmos w=0.45u l=0.13u
.ends shard_tokrst

* shard_stage: one symmetric analog C-element (Fairbanks and Moore, "Analog Micropipeline Rings
* for High Precision Timing", section 2.2). Twelve transistors, none in series.
*   q  = C(a, b): inverters from ab and bb drive q
*   qb = C(ab, bb): inverters from a and b drive qb
*   keeper: cross-coupled inverters q <-> qb at 1.5 times an input inverter (W ratio, same L)
*
* The ring runs from 0.70-0.90 V, a few hundred mV above the lv threshold, where three things pull
* against each other: speed (short L, wide W), the keeper's hold against one opposing input (the
* C-element function and the Charlie effect that locks the tokens) and matching. Measured on the
* ring at typical, 0.80 V (docs/design-notes.md, "stage sizing"):
*   L = 0.13 um: 1.74 GHz, but a stage barely holds against one opposing input (q 0.25 V, qb
*     0.39 V of 0.80 V) and the lock is weak: random phase 9.5 deg rms, 7 of 8 seeds unlocked.
*   L = 0.15 um: 10% slower, the hold is solid (q 0.11 V, qb 0.62 V) and the random phase falls to
*     about 2.7 deg rms with every seed locked (8 seeds). At L = 0.13 um the kit's lv devices
*     sit on the steep part of their threshold roll-up, so the 2 nm sigma of L moves a PMOS's
*     current by 2.4%; at 0.15 um by 1.5%.
* So L = 0.15 um for every device (keepers and inputs alike, as the W ratio asks).
* PMOS/NMOS width 2.0: at L = 0.15 um the PMOS gives 0.42 of the NMOS current per um at 0.8 V;
*   2.0 holds both nodes of a stage against one input (at L = 0.13 um, 1.7 and 2.0 collapsed q and
*   qb together).
* Input NMOS 3.5 um: the ring's fixed loads (wire, tap buffer, reset drains) are then about a third
*   of a node; 4 um (with a larger tap buffer) gave 4% more frequency for 15% more current, which
*   the 5 mW budget does not allow at the code that reaches 2 GHz.
* ng = 2 on every device: the drain is the shared middle diffusion of the two fingers, which cuts
* the drain capacitance of each device by about 45% (the paper's drain sharing).
* Junction areas are left to the model (as = ad = 0, pre_layout).
.subckt shard_stage a ab b bb q qb vr vss
* input inverters onto q (from ab and bb)
XMpab q  ab vr  vr  sg13_lv_pmos w=7u    l=0.15u ng=2
XMnab q  ab vss vss sg13_lv_nmos w=3.5u  l=0.15u ng=2
XMpbb q  bb vr  vr  sg13_lv_pmos w=7u    l=0.15u ng=2
XMnbb q  bb vss vss sg13_lv_nmos w=3.5u  l=0.15u ng=2
* input inverters onto qb (from a and b)
XMpa  qb a  vr  vr  sg13_lv_pmos w=7u    l=0.15u ng=2
XMna  qb a  vss vss sg13_lv_nmos w=3.5u  l=0.15u ng=2
XMpb  qb b  vr  vr  sg13_lv_pmos w=7u    l=0.15u ng=2
XMnb  qb b  vss vss sg13_lv_nmos w=3.5u  l=0.15u ng=2
* keeper pair, 1.5 x the input inverters: two inputs must agree to flip the stage, one cannot
* (the paper's fix for mismatch-induced lock failures)
XMkpq  q  qb vr  vr  sg13_lv_pmos w=10.5u l=0.15u ng=2
XMknq  q  qb vss vss sg13_lv_nmos w=5.25u l=0.15u ng=2
XMkpqb qb q  vr  vr  sg13_lv_pmos w=10.5u l=0.15u ng=2
XMknqb qb q  vss vss sg13_lv_nmos w=5.25u l=0.15u ng=2
.ends shard_stage

* shard_tapbuf: buffers one ring node onto a PH pin (20 fF load), on VRING.
* Two inverters, non-inverting. The buffer's own mismatch reaches the tap's phase directly: its
* first stage's switching point against the ring node's slow edge, and its delay.
* Random phase from the buffers' mismatch alone (typical, 0.8 V, 8 seeds, the rest of the
* core nominal): first stage 1 um / 1.5 um and second 3 um / 4.5 um gave 8.0 deg rms; 3 um /
* 4.5 um then 6 um / 9 um, 2.0 deg. With every device of the core mismatched and the sizes below:
* 2.7 deg rms, worst tap 3.9 deg sigma.
* First stage 3 um / 4.5 um: its area sets the buffer's matching; it loads the ring node with about
*   a sixth of the node's gate capacitance (L = 0.15 um here gave no better matching for 40% more
*   load).
* Second stage 5 um / 7.5 um: full swing into 20 fF plus wire up to 2.7 GHz (ff, code 31; the lock
*   bench measures every tap at every corner); larger costs supply power at the code that reaches
*   2 GHz (3 um / 6 um then 5 um / 10 um, both at L = 0.15 um, took 0.35 mW more at typical).
* PMOS/NMOS 1.5: the lv PMOS gives 0.6 of the NMOS current per um at L = 0.13 um, 0.8 V.
.subckt shard_tapbuf in out vr vss
XM1p mid in  vr  vr  sg13_lv_pmos w=4.5u l=0.13u ng=2
XM1n mid in  vss vss sg13_lv_nmos w=3u   l=0.13u ng=2
XM2p out mid vr  vr  sg13_lv_pmos w=7.5u l=0.13u ng=2
XM2n out mid vss vss sg13_lv_nmos w=5u   l=0.13u ng=2
.ends shard_tapbuf

* shard_core: the ring and its ten tap buffers, drawn by layout/shard_core.tcl (its wire loads
* come from the extraction).
* PH0..PH9 = q0, qb3, q1, qb4, q2, qb0, q3, qb1, q4, qb2 (PHk at 36k degrees)
*           = n0, n8,  n1, n9,  n2, n5,  n3, n6,  n4, n7
.subckt shard_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vr vss
Xring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rst vr vss shard_ring
Xt0 n0 ph0 vr vss shard_tapbuf
Xt1 n8 ph1 vr vss shard_tapbuf
Xt2 n1 ph2 vr vss shard_tapbuf
Xt3 n9 ph3 vr vss shard_tapbuf
Xt4 n2 ph4 vr vss shard_tapbuf
Xt5 n5 ph5 vr vss shard_tapbuf
Xt6 n3 ph6 vr vss shard_tapbuf
Xt7 n6 ph7 vr vss shard_tapbuf
Xt8 n4 ph8 vr vss shard_tapbuf
Xt9 n7 ph9 vr vss shard_tapbuf
.ends shard_core

* shard_ring: five shard_stage in a closed FIFO with two tokens, and five shard_tokrst.
* Nodes: n0..n4 = q0..q4, n5..n9 = qb0..qb4.
* Stage i: a = q(i-1), ab = qb(i-1) (request from i-1), b = qb(i+1), bb = q(i+1) (inverted
* acknowledge from i+1), indices mod 5. q(i+1) lags q(i) by 72 degrees.
* Reset pattern (q0..q4) = (1,1,0,0,0): two tokens, between stages 1-2 and 4-0.
*   forced 1 (stages 0, 1): gqb = rst, gq = vss
*   forced 0 (stages 2, 3, 4): gq = rst, gqb = vss
.subckt shard_ring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rst vr vss
Xs0 n4 n9 n6 n1 n0 n5 vr vss shard_stage
Xs1 n0 n5 n7 n2 n1 n6 vr vss shard_stage
Xs2 n1 n6 n8 n3 n2 n7 vr vss shard_stage
Xs3 n2 n7 n9 n4 n3 n8 vr vss shard_stage
Xs4 n3 n8 n5 n0 n4 n9 vr vss shard_stage
Xr0 n0 n5 vss rst vr vss shard_tokrst
Xr1 n1 n6 vss rst vr vss shard_tokrst
Xr2 n2 n7 rst vss vr vss shard_tokrst
Xr3 n3 n8 rst vss vr vss shard_tokrst
Xr4 n4 n9 rst vss vr vss shard_tokrst
.ends shard_ring

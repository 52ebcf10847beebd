* shard_ring: five stages in a closed FIFO carrying two tokens, with their reset devices
* Nodes n0..n4 are q0..q4 and n5..n9 are qb0..qb4. Stage i takes a = q(i-1), ab = qb(i-1) from the
* stage before and b = qb(i+1), bb = q(i+1) from the stage after (indices mod 5), so q(i+1) lags q(i)
* by 72 degrees.
.subckt shard_ring n0 n1 n2 n3 n4 n5 n6 n7 n8 n9 rst vr vss
* stages
Xs0 n4 n9 n6 n1 n0 n5 vr vss shard_stage
Xs1 n0 n5 n7 n2 n1 n6 vr vss shard_stage
Xs2 n1 n6 n8 n3 n2 n7 vr vss shard_stage
Xs3 n2 n7 n9 n4 n3 n8 vr vss shard_stage
Xs4 n3 n8 n5 n0 n4 n9 vr vss shard_stage

* reset to (q0..q4) = (1,1,0,0,0), two tokens
* stages 0 and 1 forced to 1 (gqb = rst), stages 2, 3 and 4 to 0 (gq = rst)
Xr0 n0 n5 vss rst vr vss shard_tokrst
Xr1 n1 n6 vss rst vr vss shard_tokrst
Xr2 n2 n7 rst vss vr vss shard_tokrst
Xr3 n3 n8 rst vss vr vss shard_tokrst
Xr4 n4 n9 rst vss vr vss shard_tokrst
.ends shard_ring

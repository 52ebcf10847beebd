* core_caps test case (garbled value on Cp3): ring node nk has (10 + k) fF to VSS, and 2 fF joins two nodes;
* PH wire k has 3.k fF in several number formats; another subcircuit's capacitor is left out
.subckt other n0 vss
C1 n0 vss 1p
.ends other
.subckt shard_core ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 rst vr vss
Cw0 n0 vss 10f
Cw1 n1 vss 11f
Cw2 n2 vss 12f
Cw3 n3 vss 13f
Cw4 n4 vss 14f
Cw5 n5 vss 15f
Cw6 n6 vss 16f
Cw7 n7 vss 17f
Cw8 n8 vss 18f
Cw9 n9 vss 19f
Cw10 n0 n5 2f
Cp0 ph0 vr 3f
Cp1 ph1 vss 3.1e-15
Cp2 ph2 vr 0.0032p
Cp3 ph3 vss 3.3Q
Cp4 ph4 vr 3400a
Cp5 ph5 vss 3.5e-3pF
Cp6 ph6 vr 3.6fF
Cp7 ph7 vss 3.7f
Cp8 ph8 vr 3.8e-15
Cp9 ph9 vss 3.9f
XM1 ph0 n0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends shard_core

* shard_dac: 5-bit trim DAC, vset = 0.70 + code x 0.2/31 V from VREF = 1.0 V
.subckt shard_dac vref c0 c1 c2 c3 c4 vset vdd vss

* code inverters
* The pins drive the tree as the true polarity, so one inverter per bit is enough.
XMi0n c0n c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi0p c0n c0 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMi1n c1n c1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p c1n c1 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMi2n c2n c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi2p c2n c2 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMi3n c3n c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi3p c3n c3 vdd vdd sg13_lv_pmos w=1u   l=0.13u
XMi4n c4n c4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi4p c4n c4 vdd vdd sg13_lv_pmos w=1u   l=0.13u

* string top, VREF to t31
* One segment V of 15.5 steps. It is 158.95 um and not 155 um because it has one pair of heads
* where 15.5 steps have 15.5 pairs, matched at typical.
XRt vref t31 vss rppd w=1u l=158.95u b=0

* steps, t31 to t0
* 10 um long so the heads are 2.7% of a step (12% at 2 um). The kit gives the heads no process
* corner and -950 ppm/K against 170 ppm/K for the body, so the long top and bottom segments move
* the ratio by at most 0.6 mV over the corners (2.9 mV with 2 um steps).
XRs31 t31 t30 vss rppd w=1u l=10u b=0
XRs30 t30 t29 vss rppd w=1u l=10u b=0
XRs29 t29 t28 vss rppd w=1u l=10u b=0
XRs28 t28 t27 vss rppd w=1u l=10u b=0
XRs27 t27 t26 vss rppd w=1u l=10u b=0
XRs26 t26 t25 vss rppd w=1u l=10u b=0
XRs25 t25 t24 vss rppd w=1u l=10u b=0
XRs24 t24 t23 vss rppd w=1u l=10u b=0
XRs23 t23 t22 vss rppd w=1u l=10u b=0
XRs22 t22 t21 vss rppd w=1u l=10u b=0
XRs21 t21 t20 vss rppd w=1u l=10u b=0
XRs20 t20 t19 vss rppd w=1u l=10u b=0
XRs19 t19 t18 vss rppd w=1u l=10u b=0
XRs18 t18 t17 vss rppd w=1u l=10u b=0
XRs17 t17 t16 vss rppd w=1u l=10u b=0
XRs16 t16 t15 vss rppd w=1u l=10u b=0
XRs15 t15 t14 vss rppd w=1u l=10u b=0
XRs14 t14 t13 vss rppd w=1u l=10u b=0
XRs13 t13 t12 vss rppd w=1u l=10u b=0
XRs12 t12 t11 vss rppd w=1u l=10u b=0
XRs11 t11 t10 vss rppd w=1u l=10u b=0
XRs10 t10 t9 vss rppd w=1u l=10u b=0
XRs09 t9 t8 vss rppd w=1u l=10u b=0
XRs08 t8 t7 vss rppd w=1u l=10u b=0
XRs07 t7 t6 vss rppd w=1u l=10u b=0
XRs06 t6 t5 vss rppd w=1u l=10u b=0
XRs05 t5 t4 vss rppd w=1u l=10u b=0
XRs04 t4 t3 vss rppd w=1u l=10u b=0
XRs03 t3 t2 vss rppd w=1u l=10u b=0
XRs02 t2 t1 vss rppd w=1u l=10u b=0
XRs01 t1 t0 vss rppd w=1u l=10u b=0

* string bottom, t0 to VSS
* Seven copies of V (108.5 steps), so bottom and top stay in ratio at every corner.
XRb1 t0 rb1 vss rppd w=1u l=158.95u b=0
XRb2 rb1 rb2 vss rppd w=1u l=158.95u b=0
XRb3 rb2 rb3 vss rppd w=1u l=158.95u b=0
XRb4 rb3 rb4 vss rppd w=1u l=158.95u b=0
XRb5 rb4 rb5 vss rppd w=1u l=158.95u b=0
XRb6 rb5 rb6 vss rppd w=1u l=158.95u b=0
XRb7 rb6 vss vss rppd w=1u l=158.95u b=0

* tree level 1 (c0)
* PMOS switches alone, at minimum length: with the gate at VSS every tap (0.70-0.90 V) sees V_SG of
* 0.70 V or more, and the tree carries no DC current into the OTA's gate. An NMOS half, as in a
* transmission gate, would only double the devices of the tree.
XMp1_0 t0 c0  m1_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_1 t1 c0n m1_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_2 t2 c0  m1_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_3 t3 c0n m1_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_4 t4 c0  m1_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_5 t5 c0n m1_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_6 t6 c0  m1_3 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_7 t7 c0n m1_3 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_8 t8 c0  m1_4 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_9 t9 c0n m1_4 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_10 t10 c0  m1_5 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_11 t11 c0n m1_5 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_12 t12 c0  m1_6 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_13 t13 c0n m1_6 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_14 t14 c0  m1_7 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_15 t15 c0n m1_7 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_16 t16 c0  m1_8 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_17 t17 c0n m1_8 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_18 t18 c0  m1_9 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_19 t19 c0n m1_9 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_20 t20 c0  m1_10 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_21 t21 c0n m1_10 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_22 t22 c0  m1_11 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_23 t23 c0n m1_11 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_24 t24 c0  m1_12 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_25 t25 c0n m1_12 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_26 t26 c0  m1_13 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_27 t27 c0n m1_13 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_28 t28 c0  m1_14 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_29 t29 c0n m1_14 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_30 t30 c0  m1_15 vdd sg13_lv_pmos w=1u   l=0.13u
XMp1_31 t31 c0n m1_15 vdd sg13_lv_pmos w=1u   l=0.13u

* tree level 2 (c1)
XMp2_0 m1_0 c1  m2_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_1 m1_1 c1n m2_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_2 m1_2 c1  m2_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_3 m1_3 c1n m2_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_4 m1_4 c1  m2_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_5 m1_5 c1n m2_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_6 m1_6 c1  m2_3 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_7 m1_7 c1n m2_3 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_8 m1_8 c1  m2_4 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_9 m1_9 c1n m2_4 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_10 m1_10 c1  m2_5 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_11 m1_11 c1n m2_5 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_12 m1_12 c1  m2_6 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_13 m1_13 c1n m2_6 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_14 m1_14 c1  m2_7 vdd sg13_lv_pmos w=1u   l=0.13u
XMp2_15 m1_15 c1n m2_7 vdd sg13_lv_pmos w=1u   l=0.13u

* tree level 3 (c2)
XMp3_0 m2_0 c2  m3_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_1 m2_1 c2n m3_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_2 m2_2 c2  m3_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_3 m2_3 c2n m3_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_4 m2_4 c2  m3_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_5 m2_5 c2n m3_2 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_6 m2_6 c2  m3_3 vdd sg13_lv_pmos w=1u   l=0.13u
XMp3_7 m2_7 c2n m3_3 vdd sg13_lv_pmos w=1u   l=0.13u

* tree level 4 (c3)
XMp4_0 m3_0 c3  m4_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp4_1 m3_1 c3n m4_0 vdd sg13_lv_pmos w=1u   l=0.13u
XMp4_2 m3_2 c3  m4_1 vdd sg13_lv_pmos w=1u   l=0.13u
XMp4_3 m3_3 c3n m4_1 vdd sg13_lv_pmos w=1u   l=0.13u

* tree level 5 (c4), output vset
XMp5_0 m4_0 c4  vset vdd sg13_lv_pmos w=1u   l=0.13u
XMp5_1 m4_1 c4n vset vdd sg13_lv_pmos w=1u   l=0.13u

.ends shard_dac

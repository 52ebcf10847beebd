* shard_dac: the 5-bit trim DAC. vset(code) = 0.70 + code x 0.2/31 V from VREF = 1.0 V.
* Ports: vref (1.0 V bench reference), c0..c4 (trim code, c0 = LSB, VDD-level logic), vset (to the
* regulator's OTA gate, which draws no DC current), vdd, vss.
*
* String. One rppd unit segment U (w = 1 um, l = 2 um, b = 0, about 584 Ohm at tt: 517 Ohm of body
* and two 35 Ohm heads) is the only resistor drawn. Every part of the string is a whole or half
* number of U, so vset is a ratio of unit counts and holds at every corner and temperature even
* though the body sheet (234-286 Ohm/sq) and the heads move differently (tc 170 ppm against
* -950 ppm); a top or bottom resistor of its own length would shift the ratio with the corner.
*   LSB step   0.2/31 V    = 1 U          (taps t0..t31 at 0.70..0.90 V)
*   top        0.1 V       = 15.5 U       (VREF to t31: 15 U in series, then U || U)
*   bottom     0.7 V       = 108.5 U      (t0 to VSS: U || U, then 108 U in series)
*   total      155 U, about 90 kOhm: string current 11.0 uA at tt, 12.1 uA at ff (<= 20 uA).
* No bends (b = 0): a bend adds a corner resistance that a straight unit does not have, and the
* layout puts the top, step and bottom units in one interleaved row so gradients spread evenly.
* The bodies (bn) sit on VSS.
*
* Selector. A 5-level binary tree of transmission gates (32 + 16 + 8 + 4 + 2 = 62 TGs): level k
* chooses between two subtrees by code bit k, so exactly one path of five TGs joins the chosen tap
* to vset, and every other tap sees one off TG. The tree carries no DC current (the OTA gate is
* its only load), so the TG resistance costs settling time only: about 5 x 4 kOhm plus the string's
* 20 kOhm Thevenin into about 60 fF, a few ns against the 200 ns settling budget. The PMOS carries
* the 0.7-0.9 V signal (VSG 0.7-0.9 V); the NMOS adds little at VDD 1.08 (VGS <= 0.38 V) but is
* kept so that the gate conducts at any code and VDD. Minimum length; PMOS w = 1 um, NMOS w = 0.5 um:
* off-state leakage at ff_hot (sub-nA into a high-impedance path) stays far below an LSB/100.
* Code inputs: each pin drives one small inverter (cXn) and a second inverter gives cXp, so the
* pin sees one gate and the tree sees both polarities from VDD-level buffers.
* Junction areas are left to the model (as = ad = 0).
*
* Figures (schematic, every corner): signoff sim signoff/shard.toml dac --corner X
*   dac_inl_mv 0.09-0.11 (the 10 Ohm reference source's drop), dac_dnl_min_mv 6.451 (every step
*   6.451 mV, monotonic), dac_istring_ua 10.1 (ss) .. 12.1 (ff). With the kit's mismatch libraries
*   (tt, 20 fixed seeds, a deck outside the benches): INL <= 1.0 mV, smallest step 6.2 mV.
.subckt shard_dac vref c0 c1 c2 c3 c4 vset vdd vss
* code buffers: cXn = not cX, cXp = cX
XMi0n c0n c0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi0p c0n c0 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb0n c0p c0n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb0p c0p c0n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi1n c1n c1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi1p c1n c1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb1n c1p c1n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb1p c1p c1n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi2n c2n c2 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi2p c2n c2 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb2n c2p c2n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb2p c2p c2n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi3n c3n c3 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi3p c3n c3 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb3n c3p c3n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb3p c3p c3n vdd vdd sg13_lv_pmos w=1u l=0.13u
XMi4n c4n c4 vss vss sg13_lv_nmos w=0.5u l=0.13u
XMi4p c4n c4 vdd vdd sg13_lv_pmos w=1u l=0.13u
XMb4n c4p c4n vss vss sg13_lv_nmos w=0.5u l=0.13u
XMb4p c4p c4n vdd vdd sg13_lv_pmos w=1u l=0.13u
* top: VREF -> r15 -> (two units in parallel) -> t31
XRt01 vref rt1 vss rppd w=1u l=2u b=0
XRt02 rt1 rt2 vss rppd w=1u l=2u b=0
XRt03 rt2 rt3 vss rppd w=1u l=2u b=0
XRt04 rt3 rt4 vss rppd w=1u l=2u b=0
XRt05 rt4 rt5 vss rppd w=1u l=2u b=0
XRt06 rt5 rt6 vss rppd w=1u l=2u b=0
XRt07 rt6 rt7 vss rppd w=1u l=2u b=0
XRt08 rt7 rt8 vss rppd w=1u l=2u b=0
XRt09 rt8 rt9 vss rppd w=1u l=2u b=0
XRt10 rt9 rt10 vss rppd w=1u l=2u b=0
XRt11 rt10 rt11 vss rppd w=1u l=2u b=0
XRt12 rt11 rt12 vss rppd w=1u l=2u b=0
XRt13 rt12 rt13 vss rppd w=1u l=2u b=0
XRt14 rt13 rt14 vss rppd w=1u l=2u b=0
XRt15 rt14 rt15 vss rppd w=1u l=2u b=0
XRt16a rt15 t31 vss rppd w=1u l=2u b=0
XRt16b rt15 t31 vss rppd w=1u l=2u b=0
* steps: one unit per LSB, t31 down to t0
XRs31 t31 t30 vss rppd w=1u l=2u b=0
XRs30 t30 t29 vss rppd w=1u l=2u b=0
XRs29 t29 t28 vss rppd w=1u l=2u b=0
XRs28 t28 t27 vss rppd w=1u l=2u b=0
XRs27 t27 t26 vss rppd w=1u l=2u b=0
XRs26 t26 t25 vss rppd w=1u l=2u b=0
XRs25 t25 t24 vss rppd w=1u l=2u b=0
XRs24 t24 t23 vss rppd w=1u l=2u b=0
XRs23 t23 t22 vss rppd w=1u l=2u b=0
XRs22 t22 t21 vss rppd w=1u l=2u b=0
XRs21 t21 t20 vss rppd w=1u l=2u b=0
XRs20 t20 t19 vss rppd w=1u l=2u b=0
XRs19 t19 t18 vss rppd w=1u l=2u b=0
XRs18 t18 t17 vss rppd w=1u l=2u b=0
XRs17 t17 t16 vss rppd w=1u l=2u b=0
XRs16 t16 t15 vss rppd w=1u l=2u b=0
XRs15 t15 t14 vss rppd w=1u l=2u b=0
XRs14 t14 t13 vss rppd w=1u l=2u b=0
XRs13 t13 t12 vss rppd w=1u l=2u b=0
XRs12 t12 t11 vss rppd w=1u l=2u b=0
XRs11 t11 t10 vss rppd w=1u l=2u b=0
XRs10 t10 t9 vss rppd w=1u l=2u b=0
XRs09 t9 t8 vss rppd w=1u l=2u b=0
XRs08 t8 t7 vss rppd w=1u l=2u b=0
XRs07 t7 t6 vss rppd w=1u l=2u b=0
XRs06 t6 t5 vss rppd w=1u l=2u b=0
XRs05 t5 t4 vss rppd w=1u l=2u b=0
XRs04 t4 t3 vss rppd w=1u l=2u b=0
XRs03 t3 t2 vss rppd w=1u l=2u b=0
XRs02 t2 t1 vss rppd w=1u l=2u b=0
XRs01 t1 t0 vss rppd w=1u l=2u b=0
* bottom: t0 -> (two units in parallel) -> 108 units -> VSS
XRb000a t0 rb1 vss rppd w=1u l=2u b=0
XRb000b t0 rb1 vss rppd w=1u l=2u b=0
XRb001 rb1 rb2 vss rppd w=1u l=2u b=0
XRb002 rb2 rb3 vss rppd w=1u l=2u b=0
XRb003 rb3 rb4 vss rppd w=1u l=2u b=0
XRb004 rb4 rb5 vss rppd w=1u l=2u b=0
XRb005 rb5 rb6 vss rppd w=1u l=2u b=0
XRb006 rb6 rb7 vss rppd w=1u l=2u b=0
XRb007 rb7 rb8 vss rppd w=1u l=2u b=0
XRb008 rb8 rb9 vss rppd w=1u l=2u b=0
XRb009 rb9 rb10 vss rppd w=1u l=2u b=0
XRb010 rb10 rb11 vss rppd w=1u l=2u b=0
XRb011 rb11 rb12 vss rppd w=1u l=2u b=0
XRb012 rb12 rb13 vss rppd w=1u l=2u b=0
XRb013 rb13 rb14 vss rppd w=1u l=2u b=0
XRb014 rb14 rb15 vss rppd w=1u l=2u b=0
XRb015 rb15 rb16 vss rppd w=1u l=2u b=0
XRb016 rb16 rb17 vss rppd w=1u l=2u b=0
XRb017 rb17 rb18 vss rppd w=1u l=2u b=0
XRb018 rb18 rb19 vss rppd w=1u l=2u b=0
XRb019 rb19 rb20 vss rppd w=1u l=2u b=0
XRb020 rb20 rb21 vss rppd w=1u l=2u b=0
XRb021 rb21 rb22 vss rppd w=1u l=2u b=0
XRb022 rb22 rb23 vss rppd w=1u l=2u b=0
XRb023 rb23 rb24 vss rppd w=1u l=2u b=0
XRb024 rb24 rb25 vss rppd w=1u l=2u b=0
XRb025 rb25 rb26 vss rppd w=1u l=2u b=0
XRb026 rb26 rb27 vss rppd w=1u l=2u b=0
XRb027 rb27 rb28 vss rppd w=1u l=2u b=0
XRb028 rb28 rb29 vss rppd w=1u l=2u b=0
XRb029 rb29 rb30 vss rppd w=1u l=2u b=0
XRb030 rb30 rb31 vss rppd w=1u l=2u b=0
XRb031 rb31 rb32 vss rppd w=1u l=2u b=0
XRb032 rb32 rb33 vss rppd w=1u l=2u b=0
XRb033 rb33 rb34 vss rppd w=1u l=2u b=0
XRb034 rb34 rb35 vss rppd w=1u l=2u b=0
XRb035 rb35 rb36 vss rppd w=1u l=2u b=0
XRb036 rb36 rb37 vss rppd w=1u l=2u b=0
XRb037 rb37 rb38 vss rppd w=1u l=2u b=0
XRb038 rb38 rb39 vss rppd w=1u l=2u b=0
XRb039 rb39 rb40 vss rppd w=1u l=2u b=0
XRb040 rb40 rb41 vss rppd w=1u l=2u b=0
XRb041 rb41 rb42 vss rppd w=1u l=2u b=0
XRb042 rb42 rb43 vss rppd w=1u l=2u b=0
XRb043 rb43 rb44 vss rppd w=1u l=2u b=0
XRb044 rb44 rb45 vss rppd w=1u l=2u b=0
XRb045 rb45 rb46 vss rppd w=1u l=2u b=0
XRb046 rb46 rb47 vss rppd w=1u l=2u b=0
XRb047 rb47 rb48 vss rppd w=1u l=2u b=0
XRb048 rb48 rb49 vss rppd w=1u l=2u b=0
XRb049 rb49 rb50 vss rppd w=1u l=2u b=0
XRb050 rb50 rb51 vss rppd w=1u l=2u b=0
XRb051 rb51 rb52 vss rppd w=1u l=2u b=0
XRb052 rb52 rb53 vss rppd w=1u l=2u b=0
XRb053 rb53 rb54 vss rppd w=1u l=2u b=0
XRb054 rb54 rb55 vss rppd w=1u l=2u b=0
XRb055 rb55 rb56 vss rppd w=1u l=2u b=0
XRb056 rb56 rb57 vss rppd w=1u l=2u b=0
XRb057 rb57 rb58 vss rppd w=1u l=2u b=0
XRb058 rb58 rb59 vss rppd w=1u l=2u b=0
XRb059 rb59 rb60 vss rppd w=1u l=2u b=0
XRb060 rb60 rb61 vss rppd w=1u l=2u b=0
XRb061 rb61 rb62 vss rppd w=1u l=2u b=0
XRb062 rb62 rb63 vss rppd w=1u l=2u b=0
XRb063 rb63 rb64 vss rppd w=1u l=2u b=0
XRb064 rb64 rb65 vss rppd w=1u l=2u b=0
XRb065 rb65 rb66 vss rppd w=1u l=2u b=0
XRb066 rb66 rb67 vss rppd w=1u l=2u b=0
XRb067 rb67 rb68 vss rppd w=1u l=2u b=0
XRb068 rb68 rb69 vss rppd w=1u l=2u b=0
XRb069 rb69 rb70 vss rppd w=1u l=2u b=0
XRb070 rb70 rb71 vss rppd w=1u l=2u b=0
XRb071 rb71 rb72 vss rppd w=1u l=2u b=0
XRb072 rb72 rb73 vss rppd w=1u l=2u b=0
XRb073 rb73 rb74 vss rppd w=1u l=2u b=0
XRb074 rb74 rb75 vss rppd w=1u l=2u b=0
XRb075 rb75 rb76 vss rppd w=1u l=2u b=0
XRb076 rb76 rb77 vss rppd w=1u l=2u b=0
XRb077 rb77 rb78 vss rppd w=1u l=2u b=0
XRb078 rb78 rb79 vss rppd w=1u l=2u b=0
XRb079 rb79 rb80 vss rppd w=1u l=2u b=0
XRb080 rb80 rb81 vss rppd w=1u l=2u b=0
XRb081 rb81 rb82 vss rppd w=1u l=2u b=0
XRb082 rb82 rb83 vss rppd w=1u l=2u b=0
XRb083 rb83 rb84 vss rppd w=1u l=2u b=0
XRb084 rb84 rb85 vss rppd w=1u l=2u b=0
XRb085 rb85 rb86 vss rppd w=1u l=2u b=0
XRb086 rb86 rb87 vss rppd w=1u l=2u b=0
XRb087 rb87 rb88 vss rppd w=1u l=2u b=0
XRb088 rb88 rb89 vss rppd w=1u l=2u b=0
XRb089 rb89 rb90 vss rppd w=1u l=2u b=0
XRb090 rb90 rb91 vss rppd w=1u l=2u b=0
XRb091 rb91 rb92 vss rppd w=1u l=2u b=0
XRb092 rb92 rb93 vss rppd w=1u l=2u b=0
XRb093 rb93 rb94 vss rppd w=1u l=2u b=0
XRb094 rb94 rb95 vss rppd w=1u l=2u b=0
XRb095 rb95 rb96 vss rppd w=1u l=2u b=0
XRb096 rb96 rb97 vss rppd w=1u l=2u b=0
XRb097 rb97 rb98 vss rppd w=1u l=2u b=0
XRb098 rb98 rb99 vss rppd w=1u l=2u b=0
XRb099 rb99 rb100 vss rppd w=1u l=2u b=0
XRb100 rb100 rb101 vss rppd w=1u l=2u b=0
XRb101 rb101 rb102 vss rppd w=1u l=2u b=0
XRb102 rb102 rb103 vss rppd w=1u l=2u b=0
XRb103 rb103 rb104 vss rppd w=1u l=2u b=0
XRb104 rb104 rb105 vss rppd w=1u l=2u b=0
XRb105 rb105 rb106 vss rppd w=1u l=2u b=0
XRb106 rb106 rb107 vss rppd w=1u l=2u b=0
XRb107 rb107 rb108 vss rppd w=1u l=2u b=0
XRb108 rb108 vss vss rppd w=1u l=2u b=0
* tree level 1: code bit c0 (LSB)
XMn1_0 t0 c0n m1_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_0 t0 c0p m1_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_1 t1 c0p m1_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_1 t1 c0n m1_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_2 t2 c0n m1_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_2 t2 c0p m1_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_3 t3 c0p m1_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_3 t3 c0n m1_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_4 t4 c0n m1_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_4 t4 c0p m1_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_5 t5 c0p m1_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_5 t5 c0n m1_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_6 t6 c0n m1_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_6 t6 c0p m1_3 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_7 t7 c0p m1_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_7 t7 c0n m1_3 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_8 t8 c0n m1_4 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_8 t8 c0p m1_4 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_9 t9 c0p m1_4 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_9 t9 c0n m1_4 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_10 t10 c0n m1_5 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_10 t10 c0p m1_5 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_11 t11 c0p m1_5 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_11 t11 c0n m1_5 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_12 t12 c0n m1_6 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_12 t12 c0p m1_6 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_13 t13 c0p m1_6 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_13 t13 c0n m1_6 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_14 t14 c0n m1_7 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_14 t14 c0p m1_7 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_15 t15 c0p m1_7 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_15 t15 c0n m1_7 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_16 t16 c0n m1_8 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_16 t16 c0p m1_8 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_17 t17 c0p m1_8 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_17 t17 c0n m1_8 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_18 t18 c0n m1_9 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_18 t18 c0p m1_9 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_19 t19 c0p m1_9 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_19 t19 c0n m1_9 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_20 t20 c0n m1_10 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_20 t20 c0p m1_10 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_21 t21 c0p m1_10 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_21 t21 c0n m1_10 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_22 t22 c0n m1_11 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_22 t22 c0p m1_11 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_23 t23 c0p m1_11 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_23 t23 c0n m1_11 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_24 t24 c0n m1_12 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_24 t24 c0p m1_12 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_25 t25 c0p m1_12 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_25 t25 c0n m1_12 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_26 t26 c0n m1_13 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_26 t26 c0p m1_13 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_27 t27 c0p m1_13 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_27 t27 c0n m1_13 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_28 t28 c0n m1_14 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_28 t28 c0p m1_14 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_29 t29 c0p m1_14 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_29 t29 c0n m1_14 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_30 t30 c0n m1_15 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_30 t30 c0p m1_15 vdd sg13_lv_pmos w=1u l=0.13u
XMn1_31 t31 c0p m1_15 vss sg13_lv_nmos w=0.5u l=0.13u
XMp1_31 t31 c0n m1_15 vdd sg13_lv_pmos w=1u l=0.13u
* tree level 2: code bit c1
XMn2_0 m1_0 c1n m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_0 m1_0 c1p m2_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_1 m1_1 c1p m2_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_1 m1_1 c1n m2_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_2 m1_2 c1n m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_2 m1_2 c1p m2_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_3 m1_3 c1p m2_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_3 m1_3 c1n m2_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_4 m1_4 c1n m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_4 m1_4 c1p m2_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_5 m1_5 c1p m2_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_5 m1_5 c1n m2_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_6 m1_6 c1n m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_6 m1_6 c1p m2_3 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_7 m1_7 c1p m2_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_7 m1_7 c1n m2_3 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_8 m1_8 c1n m2_4 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_8 m1_8 c1p m2_4 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_9 m1_9 c1p m2_4 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_9 m1_9 c1n m2_4 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_10 m1_10 c1n m2_5 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_10 m1_10 c1p m2_5 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_11 m1_11 c1p m2_5 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_11 m1_11 c1n m2_5 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_12 m1_12 c1n m2_6 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_12 m1_12 c1p m2_6 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_13 m1_13 c1p m2_6 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_13 m1_13 c1n m2_6 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_14 m1_14 c1n m2_7 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_14 m1_14 c1p m2_7 vdd sg13_lv_pmos w=1u l=0.13u
XMn2_15 m1_15 c1p m2_7 vss sg13_lv_nmos w=0.5u l=0.13u
XMp2_15 m1_15 c1n m2_7 vdd sg13_lv_pmos w=1u l=0.13u
* tree level 3: code bit c2
XMn3_0 m2_0 c2n m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_0 m2_0 c2p m3_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_1 m2_1 c2p m3_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_1 m2_1 c2n m3_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_2 m2_2 c2n m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_2 m2_2 c2p m3_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_3 m2_3 c2p m3_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_3 m2_3 c2n m3_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_4 m2_4 c2n m3_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_4 m2_4 c2p m3_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_5 m2_5 c2p m3_2 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_5 m2_5 c2n m3_2 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_6 m2_6 c2n m3_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_6 m2_6 c2p m3_3 vdd sg13_lv_pmos w=1u l=0.13u
XMn3_7 m2_7 c2p m3_3 vss sg13_lv_nmos w=0.5u l=0.13u
XMp3_7 m2_7 c2n m3_3 vdd sg13_lv_pmos w=1u l=0.13u
* tree level 4: code bit c3
XMn4_0 m3_0 c3n m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp4_0 m3_0 c3p m4_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn4_1 m3_1 c3p m4_0 vss sg13_lv_nmos w=0.5u l=0.13u
XMp4_1 m3_1 c3n m4_0 vdd sg13_lv_pmos w=1u l=0.13u
XMn4_2 m3_2 c3n m4_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp4_2 m3_2 c3p m4_1 vdd sg13_lv_pmos w=1u l=0.13u
XMn4_3 m3_3 c3p m4_1 vss sg13_lv_nmos w=0.5u l=0.13u
XMp4_3 m3_3 c3n m4_1 vdd sg13_lv_pmos w=1u l=0.13u
* tree level 5: code bit c4, output vset
XMn5_0 m4_0 c4n vset vss sg13_lv_nmos w=0.5u l=0.13u
XMp5_0 m4_0 c4p vset vdd sg13_lv_pmos w=1u l=0.13u
XMn5_1 m4_1 c4p vset vss sg13_lv_nmos w=0.5u l=0.13u
XMp5_1 m4_1 c4n vset vdd sg13_lv_pmos w=1u l=0.13u
.ends shard_dac

* shard_reg: ring-rail regulator, VRING = vset from VDD through a PMOS pass device
.subckt shard_reg vset fb vring ibias vdd vss
* fb is the OTA's feedback input (tied to vring in shard_top, opened by the loop bench). fb drives
* the mirror's diode side: fb up turns the pass device down, so the loop is negative.

* bias
* 4/1 keeps VGS at 0.41 V at ss_cold so the tail below stays saturated at 0.18 V of drain
XMb  ibias ibias vss vss sg13_lv_nmos w=4u  l=1u
* 30 uA tail
XMt  tail  ibias vss vss sg13_lv_nmos w=12u l=1u ng=3

* OTA input pair
* W/L = 2 keeps VGS large and the tail low, so the output can swing down to vset - VTn at code 31;
* a wider pair lifted the tail and lost 0.1 V of pass drive
XM1  d1    fb    tail vss sg13_lv_nmos w=2u  l=1u
XM2  out   vset  tail vss sg13_lv_nmos w=2u  l=1u
* PMOS mirror
* VSG 0.52 V at 15 uA (ss_cold), matched to the pass device's at the heavy running loads: the OTA's
* systematic error, and so the line regulation, is (out - d1) over its gain. L = 1 um: at 2 um
* its pole came down to the crossing.
XM3  d1    d1    vdd  vdd sg13_lv_pmos w=25u l=1u ng=5
XM4  out   d1    vdd  vdd sg13_lv_pmos w=25u l=1u ng=5

* pass device
* 250 fingers of 10 um: the headroom corner (ss_cold, code 31, V_SD 0.18 V) needs about 1500 um,
* the rest holds the line regulation at VDD 1.08 V. sg13_lv fingers wider than 10 um model wrong.
XMp  vring out   vdd  vdd sg13_lv_pmos w=2500u l=0.15u ng=250

* Miller capacitor, 1.2 pF: sets the crossing at gm_in / (2 pi Cc)
* Top plate (PLUS, Metal3) on the gate node, so the bottom plate's substrate parasitic lands on the rail.
XCc  out   vring cap_cmim w=28.3u l=28.3u

* decap, 4 x 50 x 50 um = 15 pF, sized for ripple (8 pF is the largest single cmim)
XCd1 vring vss   cap_cmim w=50u l=50u
XCd2 vring vss   cap_cmim w=50u l=50u
XCd3 vring vss   cap_cmim w=50u l=50u
XCd4 vring vss   cap_cmim w=50u l=50u
.ends shard_reg

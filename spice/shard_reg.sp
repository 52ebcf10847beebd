* shard_reg: the ring-rail regulator. VRING = vset (0.70-0.90 V) from VDD (1.08-1.32 V), load the
* ring and its tap buffers: 0.74-5.65 mA running, 0.99-6.32 mA under reset (regloop over corners
* and codes 0/31, ring of this revision), pulsed at 10 x the ring frequency.
* Ports: vset (from shard_dac), fb (the OTA's feedback input; tied to vring in shard_top, opened by
* the loop bench), vring (the regulated rail), ibias (sinks the bench's 10 uA), vdd, vss.
*
* Topology: five-transistor NMOS-input OTA (tail mirrored from IBIAS) driving a PMOS pass device.
* fb goes to the diode side of the PMOS mirror: fb up -> out up -> pass VSG down -> vring down, so the
* loop through the common-source pass device is negative. Miller cap_cmim from the pass gate to vring
* splits the poles: crossing near gm_in/(2 pi (Cc + the pass's gate-drain capacitance)), 6.0-10.7 MHz
* over corners; output pole near gm_pass/(2 pi Cdecap (1 + Cgate/Cc)). Phase margin 81-87 degrees
* with a pure current-sink load (regloop, every corner, codes 0 and 31, running and reset current),
* gain margin over 30 dB, so the non-dominant poles sit above about 50 MHz even at the lightest
* load (ss_cold, code 0, 0.74 mA).
*
* Headroom sets the sizes. At ss_cold, VDD = 1.08 V and VRING = 0.90 V (V_SD of the pass 0.18 V), the
* OTA output can fall only to about vset - VTn = 0.45 V before M2 leaves saturation, and the mirror
* node d1 = VDD - VSG(M3) must stay above the same level for M1: both PMOS (mirror and pass) must work
* at VSG <= about 0.6 V where the lv PMOS (|VT| about 0.55 V there) is barely on.
* Model limit met on the way: keep every finger <= 10 um wide. One 40 um finger of sg13_lv_pmos
* gave 0.63 V VSG at 10 uA against 0.50 V for four 10 um fingers, and 20 um pass fingers carried a
* quarter of the current of 10 um fingers of the same total width (docs/design-notes.md).
* Junction areas are left to the model (as = ad = 0).
*
* Figures (schematic, ring of this revision; worst over tt, ss_hot, ss_cold, ff_hot, ff_cold):
*   signoff sim signoff/shard.toml regloop --corner X     (codes 0 and 31 from the reg_pm row)
*     pm_deg 81.0 (ss_cold, code 0) .. 86.4, pm_reset_deg 81.9 .. 86.6, ugf_mhz 6.05 .. 10.7,
*     dc_gain_db 43.6 at ss_cold, code 31 (V_SD 0.18 V, the lower of running and reset current)
*   signoff sim signoff/shard.toml regstep --corner X
*     settle_ns 76 .. 129 (ss_hot, 0 -> 31) to LSB/4, dvring_mv 0.78 .. 1.38 (ff_cold, code 31)
*   start-up from a 1 us ramp, RST held (own check): within 1% 86-98 ns after VDD reaches 90%.
.subckt shard_reg vset fb vring ibias vdd vss
* Bias: IBIAS diode, 10 uA; 4/1 keeps VGS at 0.41 V (ss_cold) so the 3x tail below stays saturated
* with its drain at 0.18 V (ss_cold, code 0: vset 0.70 V less the input VGS).
XMb  ibias ibias vss vss sg13_lv_nmos w=4u  l=1u
* Tail: 3 x the diode, 30 uA (bias total 37-41 uA over corners, <= 50 uA). 30 uA into Cc and the
* pass's gate-drain capacitance (about 2.6 pF together) slews vring at about 12 V/us.
XMt  tail  ibias vss vss sg13_lv_nmos w=12u l=1u ng=3
* Input pair, W/L = 2 (strong-moderate inversion, VGS about 0.56 V at ss_cold): a large VGS puts the
* tail low, so the output can swing down to vset - VTn at code 31 (a wide pair would lift the tail
* and cost 0.1 V of pass drive). gm about 0.1 mS at 15 uA sets the crossing with Cc.
* L = 1 um: the OTA gives 19-28 dB and the pass 22-30 dB, so the loop keeps 44 dB at the headroom
* corner (>= 26 dB asked). A 4/2 pair (half the offset) lifted the tail by 35 mV, cost 6 dB there and
* moved the line regulation at ss_hot, code 31 to 3.6 mV (budget 3 mV).
XM1  d1    fb    tail vss sg13_lv_nmos w=2u  l=1u
XM2  out   vset  tail vss sg13_lv_nmos w=2u  l=1u
* PMOS mirror, 25/1 in five 5 um fingers: VSG 0.52 V at 15 uA (ss_cold), low enough that d1
* stays above vset - VTn for M1 at code 31. Its VSG is matched to the pass device's at the heavy
* running loads (out - d1 within -29..-5 mV at VDD 1.08 V, code 31, every corner): the OTA's
* systematic error is (out - d1)/A1, and A1 is lowest at VDD 1.08 V, so this balance sets the line
* regulation. L = 1 um and not 2 um: a 30/2 mirror had four times the gate area, its pole fell to
* about 20 MHz and its doublet took 6-8 degrees at the crossing (ss_cold code 0: 72.6 -> 79.3 deg).
XM3  d1    d1    vdd  vdd sg13_lv_pmos w=25u l=1u ng=5
XM4  out   d1    vdd  vdd sg13_lv_pmos w=25u l=1u ng=5
* Pass device, 2500 um in 250 fingers of 10 um, L = 0.15 um. The headroom corner (ss_cold, code 31,
* V_SD 0.18 V, reset-state current 3.55 mA) needs only about 1500 um; the width is set by the line
* regulation: at VDD 1.08 V the pass is near triode at every corner, and at 1500 um the ring's
* running current at code 31 (5.6 mA at ff_cold) left 2.5 mV of the 3 mV budget. At 2500 um the
* gate sits higher (0.53 V at ss_cold, code 31, reset current), M2 keeps more V_DS, the loop gain
* there is 44 dB and the line regulation 0.8-1.4 mV (regstep); the extra gate-drain capacitance
* lowers the crossing by 15% (Cc unchanged).
* L = 0.15 um rather than 0.13 um: 26% more current at VSG 0.55 V, ss_cold (the short-channel VT
* roll-up of this kit) and gm/gds 14 against 13 there.
XMp  vring out   vdd  vdd sg13_lv_pmos w=2500u l=0.15u ng=250
* Miller capacitor, 28.3 x 28.3 um = 1.2 pF: sets the crossing at gm_in/(2 pi Cc). Top plate (PLUS,
* Metal3) on the high-impedance gate node, bottom plate on vring, so the bottom plate's substrate
* parasitic lands on the rail (more decap) and not on the gate.
XCc  out   vring cap_cmim w=28.3u l=28.3u
* Decap, 4 x 50 x 50 um = 15 pF (10,000 um2 of the 15,000 allowed; 8 pF is the largest single
* cmim): sized for ripple. The ring draws about 0.13 pC per tenth of a period (4.6 mA at 3.5 GHz,
* ff_hot, code 31), at most 9 mV on 15 pF if it came all at once; the ten phases overlap and the
* ring's own node capacitance takes part of it: under 0.1 mV p-p on vring at ff_hot, code 31,
* running (4.6 mA, 1 ps steps, the slow recovery after release removed). Stability does not need it: the loop keeps 78-87 degrees with it.
XCd1 vring vss   cap_cmim w=50u l=50u
XCd2 vring vss   cap_cmim w=50u l=50u
XCd3 vring vss   cap_cmim w=50u l=50u
XCd4 vring vss   cap_cmim w=50u l=50u
.ends shard_reg

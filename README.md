# SHARD

SHARD is a hard macro for IHP SG13G2 that delivers ten evenly spaced phases of a 2.000 GHz clock,
36 degrees apart, to processor and link chips. Five symmetric analog C-elements (12 transistors
each, none in series, keepers at 1.5 times the input inverters) form a closed FIFO that carries two
tokens. The Charlie effect (a stage's delay rises as its inputs' separation shrinks) spaces the
tokens evenly and holds them there. The ring runs on a regulated rail of 0.70 to 0.90 V set by a
5-bit trim DAC, from a 1.08 to 1.32 V supply over -20 to 85 C. Every block is hand-written SPICE on
sg13_lv devices, and the core (ring and tap buffers) is drawn by a Magic Tcl script with the kit's
device generators. The design basis is "Analog Micropipeline Rings for High Precision Timing"
(Fairbanks and Moore).

```
 VREF 1.0 V --> shard_dac ---vset---> shard_reg ---VRING--+------------------------------+
 CODE[4:0] ---> 39-segment rppd      5T NMOS OTA,          | cap_cmim decap 15 pF (in reg) |
   (or the      string, 5-level      PMOS pass 2500 um,    v                              v
   search's     PMOS switch tree     Miller cap_cmim   shard_core = shard_ring + 10 x shard_tapbuf
   code)                                               (5 x shard_stage, 5 x shard_tokrst) --> PH[9:0]
 IBIAS 10 uA -----------------------> (bias)                      |
 RST (VDD logic) ------------------------------------> token reset |
                                                                   v
 trim mode: PH0, PH5 -> 2 x shard_phload -> 2 x shard_div2 (/4, on VRING) -> shard_ls (to VDD)
            (8 x shard_phin, their input stage alone, on the other taps)
            -> trim_clk -> shard_trim (SAR, 64-cycle REFCLK window) <-- REFCLK 50 MHz, TRIM_EN
            -> TRIM_DONE, TRIM_CODE[4:0], TRIM_COUNT[11:0]; its code drives shard_dac

 ring: stage i takes a = q(i-1), ab = qb(i-1) (request) and b = qb(i+1), bb = q(i+1) (acknowledge)
 taps: PH0..PH9 = q0, qb3, q1, qb4, q2, qb0, q3, qb1, q4, qb2 (PHk at 36k degrees), 20 fF each
 reset: (q0..q4) = (1,1,0,0,0), two tokens; RST high from power-up until VRING has settled
```

The trim logic (rtl/shard_trim.sv) goes through the kit's stock OpenROAD flow; a real-number
model (model/shard_model.sv) takes its parameters from block runs at each corner, and the Tcl
tester procedure (tester/shard_trim.tcl) trims the part and reports the code for the CODE pins.
The datasheet is doc/datasheet.md, and the trim rules are in doc/trim.md.

## Results

Figures of the CI run of commit ac9ec40 on 2026-12-22 (`.ci/run` on a clean clone with an empty
HOME: `signoff run signoff/shard.toml` and `signoff run signoff/shard_core.toml`), with the trim
counter's front end attached to the PH pins. "Extracted core" means the ring and tap buffers are
Magic's extraction of layout/shard_core.tcl, with the DAC, the regulator and the trim front end as
schematic (the sign-off prints these rows "met on the schematic" for that reason); "schematic"
means nothing in the run is extracted; "model" is model/shard_model.sv in Icarus. Corners: tt,
ss_hot, ss_cold, ff_hot, ff_cold, each at its locked supply and temperature; figures are the worst
over the corners and codes the row names.

| row | limit | figure (where) | netlist | status |
|---|---|---|---|---|
| function_tt: ten ordered phases locked after reset, tt, code 16 | at most 100 ns | 1.33 ns | extracted core | met |
| lock, codes 0 and 31 | at most 100 ns | 4.85 ns (ss_cold, code 0) | extracted core | met |
| lock_mismatch, 60 seeds at tt and ss_hot, code 16 | at most 100 ns | 2.52 ns, 60 of 60 locked | extracted core alone on a bench rail | met |
| startup: rail within 1% after power-up | at most 1000 ns | 118 ns (ss_hot, code 0) | extracted core | met |
| phase_sys: largest systematic phase error, against the ten taps' mean offset | at most 1.5 deg | 0.50 deg (ss_cold, code 0) | extracted core | met |
| phase_rand_t0..t9: random phase sigma of each tap, against the ten taps' mean offset | at most 4 deg | 3.32 deg (PH2, tt) | extracted core alone on a bench rail | met; the 3 deg aim missed on PH2, PH9, PH3 |
| phase_rand stretch rows | at most 2 deg | 2.22 to 3.32 deg | as above | missed (stretch rows, printed) |
| sep_charlie: Charlie effect of a stage | at least 2 ps | 18.1 ps (tt) | schematic stages | met |
| sep_hump: hump of the separation curve | at least 0.2 ps | 0 ps (tt) | schematic stages | missed; pending, three attempts |
| supply: frequency change from 1.08 to 1.32 V | at most 2% | 0.50% (ss_cold, code 31) | extracted core | met |
| power at typical, at the trimmed code | at most 5 mW | 3.96 mW (tt, code 18) | extracted core | met |
| freq_trim: f at the code the model's search finds | 1.94 to 2.06 GHz | 1.977 GHz (ss_hot, code 31) to 2.016 GHz (tt, code 18); ss_cold refused at 1.939 GHz | extracted core | met at four corners; ss_cold pending |
| model_agreement: model against transistors, same corner and code | at most 1.5% | 0.62% (ss_cold) | model; extracted core | met |
| logic_bench / logic_reset | 0 / 0 | 0 failures / 0 unknown bits | RTL and model in Icarus | met |
| flow: setup / hold / pulse-width slack, slow and fast Liberty, 5% derate | at least 0 ns | 0.060 / 0.122 / 0.443 ns; 0 DRC | stock OpenROAD flow | met |
| reach_low: f at code 0 | at most 2.000 GHz | 1.922 GHz (ff_hot) | extracted core | met |
| reach_high: f at code 31 | at least 2.000 GHz | 1.938 GHz (ss_cold) | extracted core | missed; pending, three attempts |
| reg_pm: regulator phase margin, running current | at least 50 deg | 81.2 deg (ss_cold, code 0) | schematic regulator, load from the extracted core | met |
| reg_pm_reset: the same at the reset-state current | at least 50 deg | 82.3 deg (ss_cold, code 0) | as above | met |
| reg_line: VRING change for VDD 1.08 to 1.32 V | at most 3 mV | 1.82 mV (ff_cold, code 31) | schematic regulator, load from the extracted core | met |
| reg_settle_up / reg_settle_down: code step 0 to 31 / 31 to 0 | at most 200 ns | 130.2 / 118.7 ns (ss_hot) | as above | met |
| dac_inl / dac_monotonic / dac_string | 5 mV / 3.2 mV / 20 uA | 0.62 mV / 6.43 mV / 2.73 uA | schematic | met |
| reset_hold: stages 1, 3, 4 under reset | at most 10% | 8.98% (ss_cold, code 0) | extracted core | met |
| div_ratio / div_high / div_low: prescaler, codes 0 and 31 | 3.99-4.01 / 90% / 10% | 4.0095 (ss_cold, code 0) / 99.997% (tt, code 31) / 0.001% | schematic front end in the extracted-core macro | met |
| div_off: prescaler current with trim off | at most 1 uA | 0.053 uA (ff_hot, code 0) | schematic | met |
| shard_core: DRC (kit's Magic deck) | 0 errors | 0 | layout | pass |
| shard_core: LVS against spice/shard_core.sp | match | match | layout | pass |
| shard_core: core_phase_sys, core alone on a bench rail | at most 1.5 deg | 0.395 deg (ss_cold) | extracted core | met |
| shard_core: ring nodes' wire capacitance | spread at most 1% | 18.75 fF mean, 0.96% spread | extracted core | met |

The trim at each corner (trim bench, same run): the search on the model and the logic through the
tester procedure, then the macro on transistors at the code found, trim off; doc/datasheet.md has
the table. The planted faults are all caught: a DAC with two taps swapped, a DAC string bottom with
six copies of the top segment for seven, a trim window one REFCLK cycle long, and in shard_core
one ring node's track drawn about 2.5 um longer than the other nine.

Frequency at the ends of the trim range (lock bench, extracted core, same run), in GHz:

| corner | code 0 | code 31 |
|---|---|---|
| tt | 1.241 | 2.610 |
| ss_hot | 0.908 | 1.976 |
| ss_cold | 0.677 | 1.938 |
| ff_hot | 1.922 | 3.302 |
| ff_cold | 1.698 | 3.418 |

![The drawn core](doc/shard_core-layout.png)

The core as drawn by layout/shard_core.tcl (33.25 x 98.04 um, 3,259.8 um^2; picture from
`make layout-png`): five columns, one a stage, each of two half stages (the q side above, the qb
side the same cell turned 180 degrees below) with, from the middle out, the input pairs and
keeper, the tap buffer and the reset devices, the PH pins at the top and bottom edges; across the
middle, the node bus of ten Metal3 tracks between eleven VSS shields. Magic's extraction gives each ring node 18.68 to 18.86 fF of wire
and each PH wire 2.16 to 2.22 fF (shard_core run of the CI run above).

![Separation curve](doc/sep-curve.png)

Separation curve of one stage in the closed-loop chain of benches/sep.sp (tt, schematic stages;
plotted from the sign-off run of commit 0513020, `make plots`): the delay rises 18.1 ps as the inputs' separation falls to
zero (the Charlie effect); beyond the nadir it keeps rising until the chain loses its state, so
the hump is 0 ps.

## Use

Two commands, from a clone on a machine with ngspice, Magic, Icarus Verilog, Tcl, OpenROAD-flow-
scripts under `$FLOW_HOME` (with its Yosys, OpenROAD and KLayout), the IHP SG13G2 kit under
`$PDK_ROOT`, python3 with numpy, and the sign-off command `signoff`:

    make demo     # the main job: the macro from reset at typical, trim code 16, on the extracted
                  # core; prints lock time, frequency and the ten phase errors
    make test     # the tests: pytest on the measurement code, the core's GDS, then the sign-off
                  # runs of signoff/shard.toml and signoff/shard_core.toml

`.ci/run` installs what the tests use (pytest and numpy from PyPI, and Debian's packages for any
of ngspice, Icarus and Tcl that is missing) and calls `make test`. Other targets: `make sim
BENCH=lock CORNER=tt AT=code=31` (one bench at one corner while designing), `make layout`
(build/layout/shard_core.gds, never committed), `make layout-png` (the picture above, with
KLayout's Python module), `make plots` (the separation curve), `make model-records` (the trim
bench at every corner, which rewrites the model's parameter files in tests/cases/, then the
model's f at 32 codes and its trim at every REFCLK case; outside CI), `make datasheet-plots` (the
datasheet's curves) and `make crossings` (each block's shortest bench at the corner crossings,
outside CI).

`signoff` is the project's sign-off command and a tool the project needs. Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every item that failed is on the pending
list, `signoff/pending`, which CI prints. The CI run of commit ac9ec40 ended SIGNOFF OPEN on
signoff/shard.toml and SIGNOFF PASS on signoff/shard_core.toml: reach_high and sep_hump are
missed, and freq_trim is not measured at ss_cold, where the tester refuses the part because the
range does not reach 2.000 GHz; all three are on the pending list.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one subcircuit a file: shard_stage, shard_tokrst, shard_tapbuf, shard_ring, shard_core, shard_reg, shard_dac, shard_phload, shard_phin, shard_div2, shard_ls, shard_top |
| layout/ | shard_core.tcl, the core drawn with the kit's Magic device generators |
| rtl/ | shard_trim.sv, the trim logic |
| model/ | shard_model.sv, the real-number model |
| tester/ | shard_trim.tcl, the tester procedure; shard_device.sv and shard_device.tcl, the logic and the model as the tester sees them in simulation |
| flow/ | the trim logic on the stock ORFS flow (config.mk, constraint.sdc, flow.tcl) |
| benches/ | ngspice decks: lock, mc, sep, supply, regloop (with the step and line runs), dac, div, core; trim.tcl (with trim_ring.sp, trim_reg.sp, trim_run.sp), logic.tcl (with shard_trim_tb.sv and shard_trim_reset_tb.sv) and core_caps.tcl (command benches); crossings/ |
| measure/ | the crossing-time measurement: raw files, crossings, lock, phase error, supply, separation curve |
| tests/ | pytest of measure/ and the capacitance report on synthetic waveforms of known phase (cases in tests/cases/, with the model's parameter files), and the planted faults (tests/faults/) |
| signoff/ | shard.toml (kind models), shard_core.toml (kind analog), the locked limits files, pending |
| doc/ | datasheet.md, trim.md, design-notes.md, design_review.rst, the plots |
| scripts/ | plot_sep.py, plot_datasheet.py, layout_png.py, model_records.tcl, cpu_sum.tcl |

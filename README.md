# SHARD

SHARD is a hard macro for IHP SG13G2 that delivers ten evenly spaced phases of a 2.000 GHz clock,
36 degrees apart, for multiphase clocking and oversampling clock recovery. Five symmetric analog
C-elements (12 transistors each, no series devices, keepers at 1.5 times the input inverters) form
a closed FIFO that carries two tokens; the Charlie effect (a stage's delay rises as its inputs'
separation shrinks) spaces the tokens evenly and locks them there. The ring runs on a regulated
rail, 0.70-0.90 V, set by a 5-bit trim DAC. Everything is hand-written SPICE on sg13_lv devices,
from a 1.08-1.32 V supply over -20 to 85 C. The design basis is "Analog Micropipeline Rings for
High Precision Timing" (Fairbanks and Moore).

This is the first cut: every block as transistors, every figure from the schematic with estimated
wire loads. Not built yet: the core's layout, the real-number model, the trim logic and its flow,
the tester procedure and the datasheet (all in `signoff/pending`).

```
 VREF 1.0 V --> shard_dac ---vset---> shard_reg ---VRING--+------------------------------+
 CODE[4:0] ---> 32-tap rppd string,  5T NMOS OTA,          | cap_cmim decap 15 pF (in reg) |
                5-level TG tree      PMOS pass 2500 um,    v                              v
 IBIAS 10 uA -----------------------> Miller cap_cmim  shard_core = shard_ring + 10 x shard_tapbuf
 RST (VDD logic) ------------------------------------> (5 x shard_stage, 5 x shard_tokrst) --> PH[9:0]

 ring: stage i takes a = q(i-1), ab = qb(i-1) (request) and b = qb(i+1), bb = q(i+1) (acknowledge)
 taps: PH0..PH9 = q0, qb3, q1, qb4, q2, qb0, q3, qb1, q4, qb2 (PHk at 36k degrees), 20 fF each
 reset: (q0..q4) = (1,1,0,0,0), two tokens; RST high from power-up until VRING has settled
```

## Results

Every figure below is from the schematic (estimated wire loads, no layout yet), from the sign-off
run that CI makes, `signoff run signoff/shard.toml` (run of 2026-12-21), at the corners of the
locked limits (tt 1.20 V 27 C; ss 1.08 V 85 C and -20 C; ff 1.32 V 85 C and -20 C). The model,
the logic and the layout rows are not built yet and stand in `signoff/pending`.

| row | limit | figure (worst over its runs) | bench and runs | status |
|---|---|---|---|---|
| function_tt: lock at typical, code 16 | <= 100 ns | 1.45 ns | lock, tt | met |
| lock: every corner, codes 0 and 31 | <= 100 ns | 3.96 ns (ss_cold, code 0) | lock, 10 runs | met |
| lock_mismatch: every seed, tt and ss_hot | <= 100 ns | 1.88 ns; 60 of 60 seeds locked | mc, 2 x 30 seeds | met |
| startup: rail within 1% | <= 1000 ns | 97.7 ns (ss_hot, code 31) | lock, 10 runs | met |
| phase_sys: largest systematic error, nominal | <= 1.5 deg | 0.056 deg (ff_cold, code 31) | lock, 10 runs | met (schematic) |
| phase_rand_t0..t9: sigma, worst tap | <= 4 deg | 2.81 deg (PH7, tt); 2.78 deg (PH7, ss_hot) | mc, 2 x 30 seeds | met |
| phase_rand stretch | <= 2 deg | 8 of 10 taps over (1.87-2.81 deg) | mc | missed (stretch, gates nothing) |
| sep_charlie | >= 2 ps | 29.9 ps | sep, tt | met |
| sep_hump | >= 0.2 ps | 0 ps (no local maximum) | sep, tt | missed, pending |
| supply: f change 1.08 -> 1.32 V | <= 2% | 0.48% (ss_cold, code 31) | supply, 10 runs | met |
| reg_pm: regulator phase margin | >= 50 deg | 81.0 deg (ss_cold, code 0) | regloop, 10 runs | met |
| power at typical, trimmed code | <= 5 mW | 4.69 mW (code 28, 2.007 GHz) | trim, tt | met |
| freq_trim, model_agreement | | not built (model and logic) | trim | pending |
| logic and flow rows | | not built (trim logic) | | pending |

The project's own rows (budgets of the architecture), same run: reset hold of stages 1, 3 and 4
8.7% of the rail at worst (<= 10%, ff_hot code 31); regulator phase margin at the reset-state
current 81.9 deg (>= 50); line regulation 1.38 mV (<= 3 mV, ff_cold); code-step settling to
LSB/4 128.9 ns (<= 200 ns, ss_hot); DAC: 0.11 mV from nominal, every step 6.451 mV, string
10.1-12.1 uA (<= 20 uA).

Other figures of the same run: regulator crossing 6.1-10.7 MHz, loop gain 40.8 dB at the
headroom corner (ss_hot, code 31; 43.6 dB at ss_cold); lock bench at typical, code 16:
1.525 GHz, VRING 0.804 V, 3.20 mW, rail settled 91.5 ns after VDD reached 90%; random phase:
largest single error over the 60 seeds 7.2 deg; trimmed codes of the transistor search: tt 28
(2.007 GHz), ff_hot 13 (2.006), ff_cold 17 (2.017), ss_hot 31 (1.692), ss_cold 31 (1.606).
The separation curve at typical, from the same run's sep bench (schematic):

![delay against separation](docs/sep-curve.png)

## Phase errors

Random phase error, sigma of each tap's signed error over 30 fixed seeds (mc bench, every device
of the macro mismatched, code 16; schematic, the CI run above), in degrees (1 deg = 1.39 ps at
2 GHz):

| corner | PH0 | PH1 | PH2 | PH3 | PH4 | PH5 | PH6 | PH7 | PH8 | PH9 |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.63 | 2.54 | 2.17 | 2.52 | 2.23 | 2.02 | 1.99 | 2.81 | 1.87 | 2.18 |
| ss_hot | 2.57 | 2.52 | 2.12 | 2.47 | 2.21 | 2.01 | 1.96 | 2.78 | 1.78 | 2.05 |

Systematic phase error, largest |error| over the ten taps with nominal devices (lock bench,
schematic: every node sees the same devices and the same estimated wire load, so this is the
simulation's own resolution, not yet a layout's), in degrees:

| corner | code 0 | code 31 |
|---|---|---|
| tt | 0.028 | 0.048 |
| ss_hot | 0.021 | 0.032 |
| ss_cold | 0.026 | 0.045 |
| ff_hot | 0.037 | 0.054 |
| ff_cold | 0.036 | 0.056 |

## Frequency reach (design review R13)

Frequency at the ends of the trim range, lock bench, every corner (schematic, the CI run above):

| corner | f at code 0 (0.70 V) | f at code 31 (0.90 V) | brackets 2.000 GHz? |
|---|---|---|---|
| tt | 0.952 GHz | 2.110 GHz | yes (2 GHz at code 28) |
| ss_hot | 0.738 GHz | 1.678 GHz | no |
| ss_cold | 0.536 GHz | 1.594 GHz | no |
| ff_hot | 1.500 GHz | 2.687 GHz | yes |
| ff_cold | 1.260 GHz | 2.662 GHz | yes |

No: 0.70-0.90 V does not bracket 2.000 GHz at the slow corners, which would need about 0.97 V on
the ring. The architecture's budget (f(0) <= 1.90 and f(31) >= 2.10 GHz everywhere) is missed at
ss_hot and ss_cold, and met with 0.5% to spare at typical. Design review R13 leaves the choice to
the review (out_of_reach with analysis, or a coarse range step); the analysis is in
docs/design-notes.md.

## Use

Two commands, from a clone on a machine with the EDA tools (ngspice, the IHP SG13G2 kit under
`$PDK_ROOT`, python3 with numpy) and the sign-off command `signoff`:

    make demo     # the main job: the macro from power-up and reset at typical, trim code 16;
                  # prints lock time, frequency and the ten phase errors (schematic)
    make test     # the tests: pytest on the measurement code, then `signoff run signoff/shard.toml`

`.ci/run` installs what the tests use (pytest from the registry) and calls `make test`. While
designing, one bench at one corner: `make sim BENCH=lock CORNER=tt` (or
`signoff sim signoff/shard.toml lock --corner tt`).

`signoff` is the project's sign-off command and a tool the project needs. Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means every item that failed is on the pending list,
`signoff/pending`, which CI prints: this first cut ends OPEN.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one subcircuit a file: shard_stage, shard_tokrst, shard_tapbuf, shard_ring, shard_core, shard_reg, shard_dac, shard_top |
| benches/ | ngspice decks: lock, mc, sep, supply, regloop, regstep, dac; trim.py (command bench) with trim_run.sp |
| measure/ | the crossing-time measurement (product code): raw files, crossings, lock, phase error, supply, separation curve |
| tests/ | pytest of measure/ on synthetic waveforms of known phase (cases in tests/cases/) and on files ngspice writes |
| signoff/ | shard.toml (kind models), shard.limits.toml (locked copy), pending |
| docs/ | design-notes.md, review.md, trim.md, sep-curve.png |
| scripts/ | plot_sep.py (makes docs/sep-curve.png from a sep run) |

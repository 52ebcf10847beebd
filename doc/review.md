# SHARD review table

Each finding of the plan's design review that the first cut covers (R1-R4, R6-R8, R10-R13), the
test or run in this project that shows its fix, and the result. R5 (the drawn core's layout key)
and R9 (the trim counter's first stage) come with the layout and the trim logic, which are not
built yet (signoff/pending). "CI" is `signoff run signoff/shard.toml` as `.ci/run` runs it;
figures are schematic.

| finding | test or run | result |
|---|---|---|
| R1 phase figures averaged straight after lock | tests/test_ring.py, case mc_ringdown (a tail still worth 0.46 deg in the 20 cycles after lock; figures from the last 20) and mc_cycles_39 (39 cycles after release + 100 ns: the measurement fails); lock bench runs 190 ns after release, mc to 142 ns | pass; in CI every lock run and all 60 mc runs left at least 40 cycles after the limit (the slowest, ss_cold code 0 at 0.536 GHz, 48) |
| R2 open-loop separation bench has no hump | benches/sep.sp: closed loop (stage i+2 acknowledged by a real stage i+3, chain started from the locked ring's nodes), cross-checked against 876 (S, D) pairs from the ring's lock transient in the same deck | closed loop built; cross-check 2.3 ps rms; charlie 29.9 ps met; hump 0 ps, missed with three attempts (docs/design-notes.md), pending |
| R3 reset devices sized to hold every node | lock bench prints the held levels; project row reset_hold (stages 1, 3, 4 within 10%) at every corner, codes 0 and 31 | pass, 5.7-8.7%. The plan's premise that small devices suffice did not hold: when stages 0 and 2 lose their fights, stage 3's high node is fought too, and pull-downs alone left it 25-46% low; shard_tokrst got pull-ups (docs/design-notes.md, 3) |
| R4 signed maximum of the phase error | tests/test_ring.py, case mc_unequal (one tap -2.0 deg, nine +0.22: phase_err_max_deg must be 2.0) | pass |
| R6 truncated raw file gave a passing lock time | tests/test_rawfile.py and test_ring.py: truncated (binary, ASCII), garbled header, NaN, garbled value, missing vector, short of tstop: exit 1, nothing printed; an unlocked ring prints locked = 0 and no lock_ns (mc_never, mc_dead) | pass |
| R7 lock accepted a ring stuck at uneven spacing | tests/test_ring.py, case lock_stuck (a tap parked 15 deg late, steady and in order) | pass: locked = 0 |
| R8 start-up final value and reset-state load undefined | measure/ring.py takes VRING's mean over the last 100 ns before release (case lock_equal: a step after release is ignored); regloop prints pm_reset_deg with the reset-state current; project row reg_pm_reset; pass device sized for the reset current (6.3 mA at ff, 3.5 mA at ss_cold) | pass: startup 84.7-97.7 ns; pm_reset_deg 81.9-86.6 deg |
| R10 regulator PM with a current-sink load | regloop bench (Miller cap_cmim 1.2 pF, DC sink at the ring's running current, loop opened at fb), every corner, codes 0 and 31 | pass: 81.0-86.4 deg, crossing 6.1-10.7 MHz |
| R11 random-phase budget | mc bench, 30 seeds at tt and ss_hot, every device mismatched | pass: worst tap sigma 2.81 deg (tt), 2.78 deg (ss_hot); stretch 2 deg missed on 8 of 10 taps, as the review expected |
| R12 CI budget not derived from runs | CPU of each run measured in the CI run (docs/design-notes.md, "CPU time") | one lock run 205-268 s; the whole sign-off run 771 s wall on 8 cores |
| R13 DAC reach across corners | lock bench at codes 0 and 31, every corner (README, "Frequency reach") | does not bracket 2 GHz at ss_hot (1.678 GHz at code 31) and ss_cold (1.594 GHz); for the review (out_of_reach or a range step) |

## Second review of the plan (issue 4)

The cases of the plan's second review, each checked against the plan and the project as built.

| case | held for the plan? | where it stands |
|---|---|---|
| 1. REFCLK frequency, count window and settling wait undefined | Yes: the plan gives no REFCLK frequency, window, target count or wait after a code step, and its model settles at once, so logic that assumes another clock, or counts before the rail has settled, would pass its own bench. | Not built yet: the trim logic, its bench and the model are issue 3. docs/trim.md now fixes REFCLK at 50.000 MHz +-100 ppm, a 64-cycle window, a target of 1280 counts of f/2, a 16-cycle (320 ns) wait after each code step (the regulator settles in 74-129 ns to LSB/4, regstep bench at every corner), a bench case at a wrong REFCLK, the tester's refusal of codes 0 and 31, and a model with the rail's settling. Listed as `trim_refclk_rule` in signoff/pending. |

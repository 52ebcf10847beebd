SHARD design review
===================

The findings of the design reviews and the test or run in this project that covers each fix. R1
to R13 were found on the architecture before any circuit existed, S1 on the trim rules, F1 to
F7 on the first cut, T1 to T6 on the trim part as built (logic, model, tester, trim bench), and
G1 from the review of the trim part as built. "CI run" is ``signoff run`` on signoff/shard.toml and
signoff/shard_core.toml as ``.ci/run`` makes it. Figures are from the CI run of commit 3e799ec
(2026-12-22, a clean clone), and from the extracted core unless marked schematic.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - id
     - failing case
     - severity
     - fix, or the reason for none
     - test or run that covers it
   * - R1
     - Phase figures averaged over the 20 cycles straight after lock keep up to 0.9 deg of the
       lock's ringing tail, most of the extracted budget, and vary from seed to seed.
     - major
     - Phase figures come from the last 20 cycles of a run, and every run leaves at least 40
       cycles after the 100 ns lock limit.
     - tests/test_ring.py cases mc_ringdown and mc_cycles_39; every lock, mc and core run of the
       CI run leaves 40 cycles (the measurement fails otherwise).
   * - R2
     - An open-loop separation bench shows no hump, so sep_hump fails or measures an artefact.
     - major
     - Five real stages and a sixth that acknowledges stage i+2 one stage delay after it fires,
       started from the locked ring's node voltages.
     - benches/sep.sp, cross-checked against the ring's (S, D) pairs; the hump is still 0 ps,
       three attempts in doc/design-notes.md, pending.
   * - R3
     - Holding every node within 10% under reset needs reset devices ten times an input device on
       every node.
     - major
     - Only the unfought stages 1, 3 and 4 must hold; stages 0 and 2 may sit anywhere.
     - Project row reset_hold at every corner, codes 0 and 31 (8.98% worst, ss_cold, code 0).
   * - R4
     - The largest signed, mean-removed error is never negative, so one tap at -2.0 deg and nine
       at +0.22 deg read 0.22.
     - major
     - phase_err_max_deg is the largest absolute error.
     - tests/test_ring.py case mc_unequal.
   * - R5
     - With only leaves listed, the drawn core would never get its layout key and the macro rows
       would be simulated on the schematic.
     - critical
     - shard_core is a listed cell with its layout; stage, reset and tap buffer are no longer
       listed; the decks include shard_top only.
     - The cells.spice of every lock, mc and trim run holds "shard_core, extracted by Magic"
       (11, 60 and 5 run folders of the sign-off run, each searched);
       signoff/shard_core.toml signs off DRC, LVS and its rows.
   * - R6
     - A truncated raw file gave a passing lock time.
     - critical
     - The measurement checks each raw file against its own analysis's stop time and every saved
       vector, and exits non-zero; an unlocked ring prints locked = 0 and no lock_ns.
     - tests/test_rawfile.py and tests/test_ring.py (truncated, garbled, short, missing vector,
       missing or truncated power-up file).
   * - R7
     - A ring parked at uneven spacing counted as locked.
     - major
     - Lock also needs every tap within 12 deg of its place.
     - tests/test_ring.py case lock_stuck.
   * - R8
     - The start-up's final value and the regulator's load under reset were undefined.
     - major
     - The final value is VRING's mean over the last 100 ns of the power-up with RST held; regloop
       also runs at the reset-state current.
     - Rows startup (118 ns worst) and reg_pm_reset (82.3 deg worst).
   * - R9
     - The trim counter's first flip-flop cannot toggle at the frequencies the search visits.
     - major
     - A transistor divide-by-2 as the counter's first stage.
     - Two shard_div2 in cascade divide by 4 on transistors, then shard_ls to VDD; the logic's
       counter runs at f/4. Div bench rows div_ratio, div_high, div_low and div_off at every
       corner, codes 0 and 31, in the macro with trim on; flow rows (setup, hold and pulse-width
       slack at the slow and fast Liberty, the divided clock at code 31 plus 10%); CI run of
       ac9ec40.
   * - R10
     - With a pure current-sink load the regulator had 25-40 deg of phase margin.
     - critical
     - A Miller cap_cmim from the pass gate to VRING sets the crossing.
     - Rows reg_pm (81.2 deg worst) and reg_pm_reset, every corner, codes 0 and 31.
   * - R11
     - A 1.5 deg ring and 1.0 deg tap buffer split of the random phase cannot be bought within
       5 mW.
     - major
     - Budget ring 2.8, tap buffer 1.5, rss 3.2 deg; the 2 deg stretch is expected unmet.
     - Rows phase_rand_t0..t9 (3.32 deg worst tap; the 3 deg aim missed on three taps); the
       stretch rows are printed, missed on all ten taps.
   * - R12
     - The CI budget did not follow from measured runs.
     - major
     - Every bench's CPU measured and recorded; mismatch runs on a short bench.
     - doc/design-notes.md, "CPU time"; scripts/cpu_sum.tcl on the CI run's folders.
   * - R13
     - The DAC's range may not cover the ring's corner spread.
     - major
     - f at codes 0 and 31 printed at every corner; the ring made faster (see F1).
     - Rows reach_low and reach_high (see F1).
   * - S1
     - The trim rules gave no REFCLK frequency, count window, target or settling wait, and the model
       settled at once, so logic counting before the rail settles would pass its own bench.
     - major
     - doc/trim.md fixes REFCLK 50.000 MHz +-100 ppm, a 64-cycle window, a target count (640
       with the divide-by-4 prescaler), a 16-cycle wait after each code step, wrong-REFCLK cases,
       and a model with the rail's settling.
     - benches/logic.tcl: the search at every corner's model at 50 MHz and +-100 ppm, a 25 MHz
       case, a model whose rail settles in 60 ns that fails without the wait (80 failed checks on
       a copy with the wait removed, outside CI); the tester cases below.
   * - F1
     - The first ring was about 30% too slow: 2.000 GHz at typical needed code 28, and ss_hot and
       ss_cold never reached it (1.678 and 1.594 GHz at code 31).
     - critical
     - Stage NMOS at L = 0.2 um and PMOS at 0.13 um, tap buffer input NMOS at 0.2 um, a drawn core
       with single-finger devices, 18.75 fF a node; 2.000 GHz at typical now at code 17. Still short
       at ss_cold (1.939 GHz) after three recorded attempts; a faster ring at this spread would
       lose reach_low.
     - Project rows reach_low (met, 1.923 GHz worst) and reach_high (missed, pending with three
       attempts in doc/design-notes.md).
   * - F2
     - Project files named outside documents and work items, which point nowhere in a clone.
     - minor
     - Pending reasons say what is missing; the measurement's definitions are written in
       measure/ring.py.
     - A text search of the project for work-item numbers and outside file names finds none.
   * - F3
     - The review table was not where the specification asks and had no severity.
     - minor
     - This file; one documentation folder, doc/.
     - This file.
   * - F4
     - CI took 2,530 s on an 8-core machine of this project, and a later machine may have 2
       cores; the extracted core adds to every run.
     - major
     - The lock bench's power-up runs at 1 ns steps and its lock from the reset operating point;
       shorter supply, regloop and regstep runs; a DAC string of 39 segments; single-finger
       devices in the layout; the mismatch runs on the extracted core alone.
     - doc/design-notes.md, "CPU time": both sign-off runs measured side by side on this machine.
   * - F5
     - The lock window was judged on each tap's offset from PH0, so PH0's own error moved every
       tap's window: a ring locked with PH0 at +4.9 deg and PH4 at -7.8 deg read unlocked.
     - major
     - The 12 deg window is judged on the offsets less their ten-tap mean; the 2 deg settling rule
       stays on the offsets from PH0.
     - tests/test_ring.py cases mc_ph0_early and mc_ph0_late (lock at 1.3 ns), lock_stuck still
       unlocked, mc_ringdown pins the settling rule.
   * - F6
     - The mismatch runs took code 16, but random phase grows as the rail falls and the trimmed
       code moves with the redesign.
     - major
     - Code 16 stays while it is at or below the trimmed code of tt and ss_hot.
     - Trim bench: trimmed codes tt 17, ss_hot 31, so code 16 is the harder case.
   * - F7
     - Scripts are Python where the customer prefers Tcl.
     - minor
     - New scripts are Tcl (layout, capacitance report, CPU sum, the trim bench and its search,
       the tester procedure, the logic bench, the flow). The crossing-time measurement stays
       Python with its tests, and so do the plot scripts (matplotlib).
     - benches/trim.tcl, benches/logic.tcl, tester/, flow/flow.tcl.
   * - T1
     - The tester judged the 3% limit on the count, good to one count, with no guard band: a part
       at 1.939 GHz (ss_cold, code 31) counts 620 or 621 within REFCLK's tolerance, and 621 reads
       1.9406 GHz, so it was accepted at three of five REFCLK points. A REFCLK 0.99% low passed the
       1% agreement between count and PH0.
     - major
     - PH0 on the tester's frequency counter (its own timebase, 2 us) is the judge, within
       1.9405-2.0595 GHz; the count must agree with it within 0.25%.
     - benches/logic.tcl: a part at 1.939 GHz refused at five REFCLK points within +-100 ppm, and
       a REFCLK 1% low refused at every corner's model.
   * - T2
     - A 25 MHz REFCLK does not end at a range end at the slow corners: the search finds 1.000 GHz
       mid-range (code 3 at ss_hot, code 9 at ss_cold) with a count that looks right at a stated
       50 MHz.
     - major
     - The frequency counter on PH0 catches it (PH0 at half the target).
     - benches/logic.tcl: a wrong crystal (25 MHz taken for 50 MHz) refused at every corner's
       model.
   * - T3
     - One trim cannot hold 3% from -20 to 85 C: ff_hot's code 2 runs at 1.79 GHz at ff_cold, and
       ff_cold's code 6 at 2.17 GHz at ff_hot (model), so no code is within 3% at both ends.
     - major
     - Not a circuit fix. The locked freq_trim row judges each corner's own search, which holds.
       doc/trim.md and the datasheet state that the trim holds at its own temperature and that a
       system needing 3% over temperature reruns the on-chip trim in the system with a 50 MHz
       reference. Raised for the specification's owner.
     - Model records (make model-records, doc/design-notes.md).
   * - T4
     - The regulator's run in the trim bench kept its placeholder load currents: its defaults sat
       on shared .param lines, which the bench's replacement missed, and ngspice takes the last
       definition. The rail read 0.5-1.4 mV high and the model agreed only because two errors
       cancelled.
     - major
     - One .param a line, and the bench fails when a name it sets appears on any other .param
       line.
     - benches/trim.tcl (write_deck); model_err_pct at every corner in the CI run.
   * - T5
     - The 20-80% edges were taken with rise=LAST and fall=LAST, which at ss_hot and ff_hot came
       from different edges (-417 and -430 ps) and stopped the bench; and the PH0 against PH5 check
       could not fail, since PH5 is PH0's complement on the same stage.
     - major
     - Both edges of one cycle inside the window; PH1 (another stage) against PH0, and the 0.80 V
       ring run must report a lock.
     - Trim bench at every corner in the CI run (PH0 edges printed).
   * - T6
     - The search counts the ring in trim mode, with the trim clock's buffers and the divider
       switching on the rail, and the part then runs with them off; the model is fitted to runs
       with trim off, so a difference between the two frequencies would move the code found.
     - minor
     - Measured at tt only: the macro at code 18 with TRIM_EN high ran at 2.0146 GHz against
       2.0156 GHz with it low (-0.05%; one code step is about 44 MHz at tt, codes 0 to 31
       spanning 1.24-2.61 GHz), rail 0.8165 against 0.8167 V, power 4.22 against 3.96 mW. Not run
       at the other corners.
     - The trim bench's macro deck (trim_run.sp) with TRIM_EN tied to VDD, at tt, code 18, with the
       full shard_phload on all ten taps, before the other eight carried the input stage alone.
   * - G1
     - RST falling over a couple of ns can leave the ring with no token or the wrong number.
     - critical
     - Open in the circuit (one release for every stage); the datasheet requires 50 ps.
     - None; every bench drives 50 ps.

# Tests of measure/ and the capacitance report

Run: `python3 -m pytest -q tests` from the project root (numpy and pytest; ngspice on PATH, which
the real-format tests need, and tclsh for the capacitance report: without them they fail, they do
not skip). One process, ngspice on one thread; the whole set takes about 12 s.

No raw file is kept in the repository. The cases in `tests/cases/*.json` describe synthetic runs;
`tests/synth.py` turns each into piecewise-linear waveforms whose every corner is a sample (so the
linear interpolation of the measurement is exact and each crossing lands where the case puts it)
and writes them into pytest's tmp_path as ngspice raw files, binary and ASCII, in the layout
ngspice-45 writes, with a deck `run.sp` that gives each run's tstop. A bench that writes two files
(lock: lock_powerup.raw and lock.raw; supply: supply_lo.raw and supply_hi.raw) has its runs under
`runs`, and a case built on another (`base`) takes the base's runs and changes only what it names.
Expected figures are in each case's `expect`; they are checked to half the last printed digit on
the printed output, and to 1e-6 deg / 1e-6 ns on the analysis itself.

## Files

| file | what it checks |
|---|---|
| test_rawfile.py | the reader against files ngspice writes at test time from an RC deck (binary and ASCII agree to 1e-14; v(b) is the RC step response; i(v1) is the resistor current; a file holding an AC plot (complex, 1/(1+jwRC) to 1e-9) and a transient plot; names found as `v(b)`, `B`, `i(v1)`, `v1#branch`; the ngspice file cut short is refused), and against damaged synthetic files: fewer points than the header says, a partial last point (binary, ASCII), an ASCII number cut off, nine garbled headers (count, variable count both ways, variable index, variable line, flags, missing field, key, title), a garbled `Binary:`, a garbled ASCII value and point index, NaN, +inf, -inf, time going backwards, bytes after the data, an empty file, a deck, a missing file |
| test_ring.py | `measure lock` and `measure mc` on every ring case below, binary and ASCII, through `main(argv)` with SIGNOFF_DIR set; figure order; the analysis at full precision; the faults the cases are built for (the signed maximum, figures straight after lock, a parked tap, a window judged from PH0, settling judged from the mean); release faults; rail settling (from above, from below, settled before VDD reaches 90 %, unsettled at the end of the power-up, a power-up shorter than 100 ns); crossings with a moving threshold and a sample on the threshold; the time mean; ngspice numbers and the deck's tstop (cards, control commands, continuation, params, `{expressions}`, refused decks); the stop time of each written raw file (`write` after `tran` or `run`, a `run` repeated in an `if` block, refused decks); a lock deck that does not write the power-up file; `--tstop`, `--powerup-tstop`, `--raw`, `--powerup-raw`, `--deck`, `--supply-current`; runs that ngspice writes from ten pulse sources (PH6 2 ps late: +1.296 and -0.144 deg; lock at 0.3 ns), through `mc` (binary and ASCII) and through `lock` as a power-up and a lock run switched by alterparam (rail 50 ns; 3.6 mW); the dispatch (`python3 -m measure` end to end, usage, unknown name, library module, a new module found by name) |
| test_supply.py | `measure supply` on every supply case below; the frequency at full precision; the 0.1 % cross-check on both sides; the 10 ns window |
| test_core_caps.py | `benches/core_caps.tcl` on the netlists `tests/cases/core_caps_*.sp`: ring node k at (10 + k) fF and at (19 - k) fF, each with 2 fF between two nodes (both ends counted), spread 53.6913 % both ways round; PH wires in ten number formats; another subcircuit's capacitor left out; the netlist from SIGNOFF_NETLIST; a garbled value, a node with no capacitor, no `shard_core`, an empty file, a missing file and no netlist at all fail |

## Cases

The lock-bench cases share two runs. The power-up (lock_powerup.raw, 400 ns, RST high throughout):
VDD ramps to 1.2 V in 200 ns (90 % at 180 ns); VRING overshoots to 0.84 V at 150 ns and comes down
to 0.80 V at 250 ns (inside +-1 % from 230 ns, so rail_settle_ns = 50). The lock run (lock.raw,
132 ns, from the operating point): VDD 1.2 V, RST falls through VDD/2 at 2 ns; VRING then steps to
0.79 V, which the rail's final value must not see; the ring starts at 2.3 ns with a 500 ps period;
the supply draws 3.0 mA plus a 1 mA, 100 ps triangle at each PH0 edge, 3.1 mA on time average, so
power_mw = 3.72 (a sample mean would be biased by the dense samples at the edges). The mc cases run
at VDD 1.2 V, VRING 0.8 V, release at 2 ns, ring from 2.3 ns, tstop 132 ns.

| case | bench | result | what it shows |
|---|---|---|---|
| lock_equal | lock | lock_ns 15.3, errors 0 | equal spacing after a disordered start: tap 5 missing (cycles 0-3), tap 4 after tap 5 (4-9), tap 7 at +14 deg, +12.6 after the mean is removed, outside 12 (10-29); locks at cycle 30; rail 50 ns, VRING 0.79 V, 3.72 mW |
| lock_stuck | lock | locked 0; 13.5 / -1.5 deg | tap 4 parked 15 deg late (13.5 deg with the mean removed), steady and in order; only the 12-degree rule keeps it from counting as locked |
| mc_ph0_early | mc | lock_ns 1.3; 4.9 / -7.8 deg | a ring locked in place with PH0 at +4.9 deg and PH4 at -7.8 deg (the other eight +0.3625), PH4 6 deg further out in cycles 0-1; counted from PH0, PH4 is 12.7 deg out, so only a window judged with the mean removed locks it |
| mc_ph0_late | mc | lock_ns 1.3; -4.9 / 7.8 deg | the mirror of mc_ph0_early |
| mc_unequal | mc | max 2.0 deg | tap 6 at -2.0 deg and nine taps at +0.222 after the mean is removed; the signed maximum would have read 0.222; 512 ps period, 1.953125 GHz |
| mc_ringdown | mc | lock_ns 14.8; steady errors | a ringing tail that enters the 2-degree band, leaves and re-enters (lock at its last entry, cycle 29) and a plain tail on tap 7 that still weighs 0.46 deg in the 20 cycles after lock; the figures come from the last 20 cycles. Settling judged on the mean-removed errors would lock at cycle 26 |
| mc_never | mc | locked 0, no lock_ns | taps wander +-10 deg to the end: in order and inside 12 deg but never settled; phase errors are printed and match the construction |
| mc_glitch | mc | locked 0, no phase figures | tap 2 crosses twice in a cycle among the last 20: out of order, so no lock and phase errors left out; freq still printed |
| mc_dead | mc | `locked = 0` only | the ring never starts after release |
| mc_stops | mc | `locked = 0` only | the ring stops 12 ns before the end: the cycles that would be "last" are not at the end of the run |
| mc_jitter | mc | lock_ns 0.3, errors 0 | PH0's period alternates 490/510 ps: each cycle must be scaled by its own period (with the mean period tap 9 would swing +-6.5 deg and never lock) |
| mc_cycles_40 | mc | measured | the run-length boundary: exactly 40 complete cycles start after release + 100 ns |
| mc_cycles_39 | mc | fails | 39 cycles; exit 1, nothing printed |
| lock_trunc_binary | lock | fails | lock.raw, binary, cut inside a point |
| lock_trunc_ascii | lock | fails | lock.raw, ASCII, cut inside a number |
| mc_trunc_points | mc | fails | whole points lost, header count kept |
| lock_short_tstop | lock | fails | a well-formed lock.raw ending at release + 60 ns while the deck's lock run says 132 ns |
| lock_garbled_header | lock | fails | `No. Points:` garbled in lock.raw |
| mc_garbled_nan | mc | fails | a NaN in v(ph3) |
| mc_garbled_ascii | mc | fails | an ASCII value that does not parse |
| lock_missing_vector | lock | fails | no i(vvdd) in lock.raw |
| mc_missing_vector | mc | fails | no v(vring) |
| lock_powerup_absent | lock | fails | lock_powerup.raw was never written |
| lock_powerup_trunc_binary | lock | fails | lock_powerup.raw, binary, cut inside a point |
| lock_powerup_trunc_ascii | lock | fails | lock_powerup.raw, ASCII, cut inside a number |
| lock_powerup_short_tstop | lock | fails | a well-formed lock_powerup.raw ending at 300 ns while the deck's power-up says 400 ns |
| lock_powerup_missing_vector | lock | fails | no v(vring) in lock_powerup.raw |
| lock_powerup_released | lock | fails | the power-up releases RST at 250 ns: it must hold RST high from VDD at 90 % to its end |
| supply_ok | supply | 2.000000, 2.016129 GHz, 0.8065 % | 500 ps at vdd_min, 496 ps at vdd_max, taps at uneven phases |
| supply_drift_ok | supply | as supply_ok | PH7 slips 0.3 deg a cycle (+0.083 %), inside the 0.1 % cross-check |
| supply_disagree | supply | fails | PH7 slips 0.5 deg a cycle (+0.139 %): the taps disagree |
| supply_stopped | supply | fails | the ring at vdd_max stops at 55 ns, inside the 10 ns window |
| supply_no_hi | supply | fails | supply_hi.raw was never written |
| supply_short | supply | fails | supply_hi.raw ends at 50 ns, short of the deck's 60 ns |

Every failing case must exit non-zero with nothing on stdout and the reason on stderr.

## Misses

None: no test is marked xfail, and none is skipped.

## Model parameter files

`tests/cases/model_CORNER.params` are the real-number model's parameters at each corner, which
the logic bench (benches/logic.tcl) runs the trim logic and the tester procedure against. They are
generated by `make model-records` from the trim bench's block runs, and each says so in its first
line; `model_ss_cold_1g939.params` is ss_cold's with the ring scaled to 1.939 GHz at code 31, and
`model_slow_rail.params` is a typed case whose rail settles in 60 ns, which fails if the logic's
settling wait is removed.

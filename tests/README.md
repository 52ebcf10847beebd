# Tests of measure/ and the capacitance report

Run: `python3 -m pytest -q tests` from the project root (numpy and pytest; ngspice on PATH, which
the real-format tests need, and tclsh for the capacitance report: without them they fail, they do
not skip). One process, ngspice on one thread; the whole set takes about 12 s.

No raw file is kept in the repository. The cases in `tests/cases/*.json` describe synthetic runs;
`tests/synth.py` turns each into piecewise-linear waveforms whose every corner is a sample (so the
linear interpolation of the measurement is exact and each crossing lands where the case puts it)
and writes them into pytest's tmp_path as an ngspice raw file, binary and ASCII, in the layout
ngspice-45 writes, with a deck `run.sp` whose `.tran` gives tstop. Expected figures are in each
case's `expect`; they are checked to half the last printed digit on the printed output, and to
1e-6 deg / 1e-6 ns on the analysis itself.

## Files

| file | what it checks |
|---|---|
| test_rawfile.py | the reader against files ngspice writes at test time from an RC deck (binary and ASCII agree to 1e-14; v(b) is the RC step response; i(v1) is the resistor current; a file holding an AC plot (complex, 1/(1+jwRC) to 1e-9) and a transient plot; names found as `v(b)`, `B`, `i(v1)`, `v1#branch`; the ngspice file cut short is refused), and against damaged synthetic files: fewer points than the header says, a partial last point (binary, ASCII), an ASCII number cut off, nine garbled headers (count, variable count both ways, variable index, variable line, flags, missing field, key, title), a garbled `Binary:`, a garbled ASCII value and point index, NaN, +inf, -inf, time going backwards, bytes after the data, an empty file, a deck, a missing file |
| test_ring.py | `measure lock` and `measure mc` on every ring case below, binary and ASCII, through `main(argv)` with SIGNOFF_DIR set; figure order; the analysis at full precision; what R1, R4 and R7 would have let through; release faults; rail settling (from above, from below, settled before VDD reaches 90 %, unsettled at release, too little time before release); crossings with a moving threshold and a sample on the threshold; the time mean; ngspice numbers and the deck's tstop (cards, control commands, continuation, params, `{expressions}`, refused decks); `--tstop`, `--raw`, `--deck`, `--supply-current`; a run that ngspice writes from ten pulse sources (PH6 2 ps late: +1.296 and -0.144 deg; lock at 0.3 ns; rail 50 ns; 3.6 mW), through `mc` (binary and ASCII) and `lock`; the dispatch (`python3 -m measure` end to end, usage, unknown name, library module, a new module found by name) |
| test_supply.py | `measure supply` on every supply case below; the frequency at full precision; the 0.1 % cross-check on both sides; the 40 ns window |
| test_core_caps.py | `benches/core_caps.tcl` on the netlists `tests/cases/core_caps_*.sp`: ring node k at (10 + k) fF and at (19 - k) fF, each with 2 fF between two nodes (both ends counted), spread 53.6913 % both ways round; PH wires in ten number formats; another subcircuit's capacitor left out; the netlist from SIGNOFF_NETLIST; a garbled value, a node with no capacitor, no `shard_core`, an empty file, a missing file and no netlist at all fail |

## Cases

The lock-bench cases share a power-up: VDD ramps to 1.2 V in 200 ns (90 % at 180 ns); VRING
overshoots to 0.84 V at 150 ns and comes down to 0.80 V at 250 ns (inside +-1 % from 230 ns, so
rail_settle_ns = 50); RST falls through VDD/2 at 400 ns; VRING then steps to 0.79 V, outside
the band, which only a final value taken before release ignores (R8); the ring starts at
400.3 ns with a 500 ps period; the supply draws 3.0 mA plus a 1 mA, 100 ps triangle at each PH0
edge, 3.1 mA on time average, so power_mw = 3.72 (a sample mean would be biased by the dense
samples at the edges). The mc cases run at VDD 1.2 V, VRING 0.8 V, release at 2 ns, ring from
2.3 ns, tstop 132 ns.

| case | bench | result | what it shows |
|---|---|---|---|
| lock_equal | lock | lock_ns 15.3, errors 0 | equal spacing after a disordered start: tap 5 missing (cycles 0-3), tap 4 after tap 5 (4-9), tap 7 at +14 deg, outside 12 (10-29); locks at cycle 30; rail 50 ns, VRING 0.79 V, 3.72 mW |
| lock_stuck | lock | locked 0; 13.5 / -1.5 deg | R7: tap 4 parked 15 deg late, steady and in order; only the 12-degree rule keeps it from counting as locked |
| mc_unequal | mc | max 2.0 deg | R4: tap 6 at -2.0 deg and nine taps at +0.222 after the mean is removed; the signed maximum would have read 0.222; 512 ps period, 1.953125 GHz |
| mc_ringdown | mc | lock_ns 14.8; steady errors | R1: a ringing tail that enters the 2-degree band, leaves and re-enters (lock at its last entry, cycle 29) and a plain tail on tap 7 that still weighs 0.46 deg in the 20 cycles after lock; the figures come from the last 20 cycles |
| mc_never | mc | locked 0, no lock_ns | taps wander +-10 deg to the end: in order and inside 12 deg but never settled; phase errors are printed and match the construction |
| mc_glitch | mc | locked 0, no phase figures | tap 2 crosses twice in a cycle among the last 20: out of order, so no lock and phase errors left out; freq still printed |
| mc_dead | mc | `locked = 0` only | the ring never starts after release |
| mc_stops | mc | `locked = 0` only | the ring stops 12 ns before the end: the cycles that would be "last" are not at the end of the run |
| mc_jitter | mc | lock_ns 0.3, errors 0 | PH0's period alternates 490/510 ps: each cycle must be scaled by its own period (with the mean period tap 9 would swing +-6.5 deg and never lock) |
| mc_cycles_40 | mc | measured | R1 boundary: exactly 40 complete cycles start after release + 100 ns |
| mc_cycles_39 | mc | fails | R1: 39 cycles; exit 1, nothing printed |
| lock_trunc_binary | lock | fails | R6: binary file cut inside a point |
| lock_trunc_ascii | lock | fails | R6: ASCII file cut inside a number |
| mc_trunc_points | mc | fails | R6: whole points lost, header count kept |
| lock_short_tstop | lock | fails | R6: a well-formed file ending at release + 60 ns while the deck says 530 ns |
| lock_garbled_header | lock | fails | R6: `No. Points:` garbled |
| mc_garbled_nan | mc | fails | R6: a NaN in v(ph3) |
| mc_garbled_ascii | mc | fails | R6: an ASCII value that does not parse |
| lock_missing_vector | lock | fails | no i(vvdd) |
| mc_missing_vector | mc | fails | no v(vring) |
| supply_ok | supply | 2.000000, 2.016129 GHz, 0.8065 % | 500 ps at vdd_min, 496 ps at vdd_max, taps at uneven phases |
| supply_drift_ok | supply | as supply_ok | PH7 slips 0.3 deg a cycle (+0.083 %), inside the 0.1 % cross-check |
| supply_disagree | supply | fails | PH7 slips 0.5 deg a cycle (+0.139 %): the taps disagree |
| supply_stopped | supply | fails | the ring at vdd_max stops at 45 ns, inside the 40 ns window |
| supply_no_hi | supply | fails | supply_hi.raw was never written |
| supply_short | supply | fails | supply_hi.raw ends at 50 ns, short of the deck's 60 ns |

Every failing case must exit non-zero with nothing on stdout and the reason on stderr.

## Misses

None: no test is marked xfail, and none is skipped.

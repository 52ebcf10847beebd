# SHARD datasheet

SHARD is a hard macro for IHP SG13G2 that delivers ten phases of a 2.000 GHz clock, 36 degrees
apart. A ring of five differential analog C-elements carries two tokens, and the Charlie effect
spaces them evenly. The ring runs on a regulated rail (VRING, 0.70-0.90 V) that a 5-bit DAC sets,
and a production trim on the tester finds the code that puts the ring at 2.000 GHz. The block
diagram is in the README.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD, VSS | supply | 1.08-1.32 V | macro supply |
| VREF | input | 1.0 V | DAC reference, about 3 uA |
| IBIAS | input | 10 uA into the pin | regulator bias |
| RST | input | VDD logic, high = reset | token reset; hold high from power-up until VRING has settled (1 us); must fall in 50 ps through 1 kOhm (see Normal running) |
| CODE[4:0] | input | VDD logic | trim code for normal running (CODE[0] is the LSB) |
| PH0..PH9 | output | 0 to VRING | PHk at 36k degrees, for a 20 fF load each |
| VRING | output | 0.70-0.90 V | the ring's rail, a test pin |
| REFCLK | input | VDD logic | trim reference, 50.000 MHz +-100 ppm, trim mode only |
| TRIM_EN | input | VDD logic | high = trim mode; low in normal running |
| TRIM_DONE | output | VDD logic | the search has ended |
| TRIM_CODE[4:0] | output | VDD logic | the code the search found |
| TRIM_COUNT[11:0] | output | VDD logic | the count of the ring clock / 4 over 64 REFCLK cycles at that code |

## Operating conditions

| quantity | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| VREF | 1.0 V from a source of 10 Ohm or less |
| IBIAS | 10 uA |
| PH load | 20 fF each |
| REFCLK (trim only) | 50.000 MHz +-100 ppm |

## Normal running

After power-up with RST high, VRING settles within about 120 ns of VDD reaching 90%, and RST may
then fall. The ring locks within 5 ns of the release (100 ns is the limit) and the ten phases run
at the frequency the CODE pins set. TRIM_EN stays low, the prescaler and level shifter are held,
and no logic acts. Each PH pin swings from ground to VRING, with some 30-40 mV of overshoot at
each rail from the tap buffer's own gate-drain coupling.

RST must fall as fast as the benches drive it (50 ps through 1 kOhm), for example from a buffer
cell placed beside the macro. A slower fall, even of a couple of nanoseconds, can leave the ring
with no token, so that no clock starts, or with the wrong number, so that the phases are out of
order, until RST is raised again.

## Trim procedure

The trim is made on the tester, once for each part, at the temperature the part will run at
(doc/trim.md has the logic and the rules):

1. Power up with RST high, apply REFCLK at 50.000 MHz, release RST.
2. Raise TRIM_EN. The logic steps the DAC through a successive approximation, waiting 16 REFCLK
   cycles after each step and counting the ring clock / 4 over 64 cycles, and ends with a
   nearest-code step. TRIM_DONE rises after 424 to 508 REFCLK cycles.
3. Read TRIM_CODE and TRIM_COUNT, count PH0 on the tester's frequency counter for 2 us, then drop
   TRIM_EN.
4. Accept the part when PH0 is within 1.9405-2.0595 GHz and agrees with the count within 0.25%,
   and write TRIM_CODE to the CODE pins. Otherwise refuse it.

tester/shard_trim.tcl is this procedure. A part trimmed at one temperature drifts by about 10%
over -20 to 85 C at a fixed code, so a system that needs 3% over temperature runs the on-chip trim
again in the system, with a 50 MHz reference on the board.

## Trim results

The trim bench at each corner (the CI run of commit ac9ec40; the extracted core with the DAC,
regulator and trim front end as schematic): the search runs on the model and the logic in Icarus
through the tester procedure, then the macro runs on transistors at the code found, trim off, for
160 ns after reset release.

| corner | code | f, transistors (GHz) | f, model (GHz) | model error | tester | VRING (V) | power (mW) | PH0 rise / fall, 20-80% (ps) |
|---|---|---|---|---|---|---|---|---|
| tt | 18 | 2.0156 | 2.0047 | 0.54% | accepted | 0.8167 | 3.96 | 84.3 / 72.4 |
| ss_hot | 31 | 1.9769 | 1.9651 | 0.59% | accepted | 0.8994 | 3.89 | 91.7 / 72.2 |
| ss_cold | 31 | 1.9387 | 1.9267 | 0.62% | refused (-3.1%) | 0.8976 | 3.71 | 94.9 / 77.2 |
| ff_hot | 2 | 2.0087 | 1.9988 | 0.49% | accepted | 0.7154 | 3.94 | 75.6 / 70.3 |
| ff_cold | 6 | 2.0127 | 2.0022 | 0.52% | accepted | 0.7391 | 3.93 | 77.5 / 74.1 |

At ss_cold the range ends 3.1% short of 2.000 GHz, so that part is refused (the reach_high row in
the README). The model reads 0.5-0.6% low at every corner: its frequency table comes from the
core on an ideal bench rail, where the ring runs that much slower than on the regulated rail at
the same mean VRING.

![Frequency against code](freq-code.png)

Frequency against code at every corner: the model from `make model-records` on commit 21a3ace
(lines) and the transistors at the trimmed code in that run (points; x where the tester refuses the
part). That commit had the full input buffer on all ten PH pins; the table above, with
the input stage alone on eight of them, moved by at most 0.1 MHz and 0.3 ps.

## Trim logic

rtl/shard_trim.sv goes through the kit's stock OpenROAD flow (flow/flow.tcl) and is timed at the
kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, one corner at a time, with a 5%
derate. trim_clk is constrained at the fastest ring the search reaches at that corner, divided by
4, plus 10% (1.839 ns slow, 1.063 ns fast), with a 60 ps input slew against the level shifter's
simulated 19-50 ps (20-80%, div bench); REFCLK at 20 ns less 100 ppm.

| figure | slow | fast |
|---|---|---|
| setup slack (ns) | 0.060 | 0.327 |
| hold slack (ns) | 0.287 | 0.122 |
| minimum pulse-width slack (ns) | 0.671 | 0.443 |

Routing and DRC violations: 0. Figures from `signoff sim signoff/shard.toml flow` on the RTL of
commit 07a3eee, the same RTL as this revision. The logic's self-checking bench around the model
(benches/logic.tcl: the search at every corner's model and REFCLK case, the tester's refusals)
reports 0 failures, and its reset test in Icarus 0 unknown output bits.

## Phases and lock

![Phase errors](phase-errors.png)

A tap's phase error is its offset from PH0 less the mean of the ten taps' offsets, so a shift
common to every tap, PH0's own error included, drops out; referred to PH0 alone, the random error
is larger, and above 4 deg on the worst tap at typical.

Systematic phase error of the ten taps at tt, code 16 (lock bench, extracted core in the macro,
`make demo` on commit ac9ec40), and the model's offsets, taken from the core alone on a 0.80 V
bench rail in the trim bench (`make model-records` on commit 21a3ace). The largest is 0.30 deg
(limit 1.5 deg).

![Lock transient](lock-transient.png)

Reset release at 2 ns and lock at tt, code 16 (`make demo` on commit ac9ec40): the taps start from the reset state
and are in order and locked 1.33 ns after RST falls.

![Separation curve](sep-curve.png)

A stage's delay against the separation of its inputs (benches/sep.sp, schematic stages, tt): the
Charlie effect is 18.1 ps, and the curve has no hump beyond its nadir.

![Layout of the core](shard_core-layout.png)

The drawn core, 33.25 x 98.04 um (layout/shard_core.tcl).

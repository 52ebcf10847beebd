# SHARD design notes

Each design failure met while building SHARD, with its cause and fix; each attempt at a limit still
missed, with the figure it gave; the corner crossings; and the CPU times that set the CI budget.
The run or deck that gave each figure is named beside it. "CI run" is `signoff run` on
signoff/shard.toml and signoff/shard_core.toml as `.ci/run` makes it. Figures of the first cut are
schematic with estimated wire loads; figures of this revision are from the extracted core unless
marked schematic.

## Core: the first cut

The first cut had every stage device at L = 0.15 um (3.5 um NMOS, PMOS/NMOS 2.0), 14 um reset
pull-ups, a 3 um / 4.5 um tap buffer input and 5 fF of estimated wire on each node. Its notes:

### 1. First ring far below 2 GHz
First cut: input devices 1 um / 2 um, L = 0.13 um, one finger, keepers 1.5x, 6 fF per node, small
tap buffers: 1.37 GHz at typical, 0.80 V (ideal rail). Cause: at 0.70-0.90 V the lv devices run a
few hundred mV above threshold (0.8 V: 85 uA/um NMOS, 51 uA/um PMOS at V_GS = V_DS) and the fixed
loads (wire, tap buffers, reset drains) dominated the small stage. Fix: wider devices (3-3.5 um
NMOS), two fingers each so that the drain is the shared middle diffusion (the paper's drain
sharing), 5 fF wire estimate: 1.75-1.85 GHz at L = 0.13 um.

### 2. Zero tokens after reset at ss cold (deadlock)
First reset cell: one 0.3 um NMOS per node, gate driven at the ring rail. At ss, -20 C, 0.9 V the
ring's operating point under reset came out with every q high (no token) and the ring never
started. Cause: the pull-downs could not beat a keeper and an input inverter, so the reset did not
set the state. Fix: the reset gate is RST itself (VDD-level logic, 1.08-1.32 V, twice the overdrive)
and the devices are sized against the keepers.

### 3. NMOS-only reset cannot hold stage 3's high node
With NMOS pull-downs only (identical on every node, pattern set by the gate wiring), stage 3's high
node qb3 sat 25-46% below its rail under reset (typical to ff cold), and 18% even with 9 um
pull-downs. Cause: qb3 is pulled down by the NMOS of stage 3's b inverter (qb4 high) and, when
stage 2 loses its fight with its inputs, by its a inverter too; only PMOS hold it up, and a pull-down
cannot help a high node. Fix: shard_tokrst got PMOS pull-ups gated through a local inverter on the
rail (still identical on every stage and node; the pattern is still only the gq/gqb wiring). Pull-ups
of 9 um held 10.5% (code 16) and 12.3% (code 31) at typical; 14 um hold 8.7% at code 31 (lock bench,
typical, `signoff sim signoff/shard.toml lock --corner tt --at code=31`), for 2% of frequency.

### 4. Tap buffer too slow and badly matched
First tap buffer (0.3 um / 0.6 um into 1.2 um / 2.4 um): the PH outputs reached only 0.59 of VRING
at 1.4 GHz and lagged their nodes by half a period. Second cut (1 um / 1.5 um into 3 um / 4.5 um):
full swing, but its mismatch alone gave 8.0 deg rms of random phase (typical, 0.8 V, 8 seeds, ring
nominal). Cause: the first stage's switching point is read against the ring node's slow edge, and
a small device's threshold spread is large. Fix: first stage 3 um / 4.5 um (2.0 deg rms from the
buffers alone with a 6 um / 9 um second stage), second stage 5 um / 7.5 um for power.

### 5. Stage at L = 0.13 um: no hold against one input, weak lock, large random phase
Found by the separation bench (a chain stage drifted and flipped by itself about 240 ps after one
input turned against it) and confirmed on a lone stage with one input opposing at its rails
(40 ns, ideal sources): at typical, 0.8 V, q = 0.25 V and qb = 0.39 V: the pair barely holds, and
with PMOS/NMOS 1.7 or 2.0 it collapses to q = qb. With mismatch the whole core gave 9.5 deg rms of
random phase and 7 of 8 seeds unlocked (a tap beyond 12 deg). Cause: near threshold the keeper's
gate, itself a divided node, barely turns the keeper on against a fully driven input; and at
L = 0.13 um the kit's lv devices sit on the steep part of their threshold roll-up, so the model's
2 nm sigma of L moves a PMOS's current by 2.4% (1.5% at 0.15 um, 0.9% at 0.20 um), whatever the
width. A wider stage (4.5 um) was faster and worse matched (7.1 deg rms, ring mismatch only).
Fix: L = 0.15 um for every stage device, PMOS/NMOS 2.0: the lone stage holds q = 0.11 V,
qb = 0.62 V; the core gives about 2.7 deg rms with every seed locked (8 seeds, typical and ss hot);
the ring is 10% slower (1.50 against 1.74 GHz at 0.8 V), which moves 2 GHz at typical to code 29.
Longer still (0.20 um, PMOS/NMOS 2.5) gave 1.8 deg rms but 1.28 GHz at 0.8 V.

### 6. Simulation step
The lock bench at TSTEP = 1 ps (which ngspice also takes as its largest step) took 1021 s of CPU
with an ideal stand-in regulator. TSTEP = 10 ps: 10 times faster on the mc deck, frequency within
0.3% and phases within 0.05 deg of the 1 ps run (the step control still refines every edge);
20 ps was slower than 10 ps (rejected steps) and moved the phases by 0.1 deg.

### 7. Probing ring nodes
The held-node levels printed empty: `v(xdut.xcore.xring.n1)` does not exist, because a
subcircuit's port takes its parent's net name. Fix: `v(xdut.xcore.n1)`.

### 8. Supply bench: a measure lost across runs
`dvring_mv` failed: the first run's measure lives in the first run's plot, which the second run
replaces. Fix: kept in a control-language variable.


## Core: the drawn core

The core was resized to run faster at the same rail and then drawn. All figures in this part come
from exploration decks in a run folder outside the project (the project's subcircuits, one
parameter set at a time, on an ideal rail through 0.1 Ohm with 10 pF) unless a bench is named.

### 9. The kit's lv devices and their length
Current per um at V_GS = V_DS, in uA (DC operating points, the kit's corner models):

| L (um) | NMOS ss_cold 0.9 V | NMOS ff_hot 0.7 V | PMOS ss_cold 0.9 V | PMOS ff_hot 0.7 V |
|---|---|---|---|---|
| 0.13 | 107.7 | 79.9 | 59.3 | 51.1 |
| 0.15 | 115.6 | 86.2 | 52.0 | 40.5 |
| 0.20 | 127.0 | 91.1 | 42.4 | 29.5 |
| 0.25 | 127.6 | 87.6 | 36.6 | 24.3 |

The lv NMOS has a strong threshold roll-up: it carries most current at L = 0.2-0.25 um, and there a
length error barely moves it. The kit's mismatch model draws the length with a 2 nm sigma per
instance whatever the width, so a device on the steep part of the roll-up (NMOS at 0.13 um) is
badly matched however wide it is drawn. The PMOS has no such peak and gets faster as it gets
shorter, but its spread between the slow cold and the fast hot corner grows fast below 0.15 um
(the ratio of the two columns is 1.16 at 0.13 um and 1.41 at 0.20 um). That spread is what limits
the ratio f(ss_cold, 0.9 V) / f(ff_hot, 0.7 V) that the trim range needs.

### 10. Tap buffer mismatch came from its NMOS
The first cut's tap buffer input (3 um NMOS at L = 0.13 um) dominated the random phase: a smaller
one (2 um / 2 um) took the ring from 2.43 to 4.03 deg rms (12 seeds, tt, 0.8 V, every device
mismatched), and the same 3 um NMOS at L = 0.2 um took it down to 2.04 deg. Cause: note 9. Fix: the
tap buffer's first NMOS is 2 um at L = 0.2 um (2.43 deg rms with 1.5 um less gate width on the node).

### 11. Reset pull-ups need the stage's NMOS fight
With the stage's NMOS at 4 um the 14 um pull-ups held stage 3's high node only 11-14% from its rail.
NMOS-only reset devices (5-10 um) left it 18-51% low, since that node fights one input NMOS with
only its own PMOS and keeper (a pull-down cannot help it). Pull-ups from VDD instead of the ring
rail held it at 6% with 8 um and gained 2.6% of frequency, but would change the reset block's
ports and inject current into VRING under reset, so they were not taken. Fix: 18 um pull-ups on
the ring rail, 8.5% worst at every corner (lock bench, CI run).

### 12. A stage at L = 0.13 um does not hold against one input
A lone stage held against one input (40 ns, ideal sources, 100 fF a node) at tt, 0.8 V: every
device at L = 0.13 um with PMOS/NMOS 1.5 held (q 0.41 V, qb 0.23 V) but at 2.0, 2.5 and 3.0 the
two nodes collapsed to one level (0.42, 0.50 and 0.55 V). The stage as built (PMOS at 0.13 um,
NMOS at 0.2 um, 1.8) holds at 0.59 / 0.12 V, like the first cut (0.62 / 0.11 V). At the slow
corners at 0.7 V both the first cut and this stage collapse (0.18-0.27 V on both nodes); the ring
still locks there, because in the ring a stage is held against one input for only about a stage
delay.

### 13. The drawn core's wire
The first drawing at the first cut's sizes put 31.6 fF of wire on each node, not the 5 fF
estimate, and its extracted core ran 7.8% slower than the estimate (core bench, tt, 0.8 V bench
rail: 1.356 against 1.470 GHz). The wire was 6.1 fF of Metal3 track, 14 fF of three bus lines a
node crossing the whole bus, 7 fF of drain Metal1 beside the rail contacts and 5 fF for the tap
buffer and reset. Fixes: two bus lines a node, each running only from its own side to its track
(so every node has two bus heights of line, the same crossings and vias), a 5.1 um stage pitch,
gate contacts beside the bus, and the bus order chosen for alike couplings. Result: 18.0 fF a
node, spread 0.70% (capacitance report, sign-off of shard_core).

The extracted core and the schematic without any wire run at the same frequency (lock bench, tt,
code 16: 1.910 against 1.908 GHz), because the kit's pre-layout device model (pre_layout = 1, the
schematic's) carries more overlap capacitance than the drawn devices (pre_layout = 0), about as
much as the wire adds. The schematic carries no wire estimate since.

### 14. Extracted fingers doubled every run's CPU
Magic extracts each gate finger of a generator device as its own device: the core with ng = 2
everywhere came out with 280 MOS for the schematic's 140, and the core bench took 73-84 s at tt
against 35 s for the schematic (removing every extracted capacitor saved only 4 s). Merging the
fingers back in the netlist is no way out: the kit's model gives a 12% faster ring for one ng = 2
device than for two ng = 1 devices with the same junctions and pre_layout = 0. Fix: every device
of 10 um or less is one finger, the keeper and reset PMOS two; the two input devices of a kind onto
a node share one drain stripe (S - g - D - g - S, the paper's drain sharing), and the schematic
gives those eight devices a stage the drawn junctions (ad, as, pd, ps, all four, because the model
recomputes ad and as unless both are set). The extracted core has 160 MOS and the core bench takes
45 s at tt (`signoff sim signoff/shard_core.toml core --corner tt`, wall time on an otherwise busy
machine). The node wire rose to 18.66 fF (spread 0.96%), mostly from the longer riser through the
taller tiers, and the core grew from 33.25 x 67.19 to 33.25 x 96.04 um. The ring came out 1.5%
faster (lock bench, tt, code 16: 1.939 against 1.910 GHz).

### 15. Single fingers cost matching and reset hold
The sign-off run of the single-finger core (commit 2d5ec30) kept every row, but two moved towards
their limits. The worst tap's random phase rose from 2.68 to 3.46 deg (PH5, tt; limit 4 deg), so
the 3 deg aim is now missed on three taps. Cause: the kit's mismatch model draws each instance's
length with the same sigma whatever its width (note 9), and one finger is one draw where two
fingers were two. The reset hold's worst node (qb3, ss_cold, code 0) went from 8.45% to 9.78%
of its 10%, because the 18 um pull-up in two 9 um fingers holds less against the input NMOS in
one 4 um finger than four 4.5 um fingers did against two 2 um ones. Fix for the hold: 20 um
pull-ups in two 10 um fingers (the widest finger that models right): 8.98% at ss_cold, code 0
(`signoff sim signoff/shard.toml lock --corner ss_cold --at code=0`) and at the ss_cold_fastrc
crossing, for 0.7% of frequency there (0.677 against 0.682 GHz). The matching stays as it is.
In the sign-off run of commit 0513020 (20 um pull-ups) the worst tap reads 3.32 deg (PH2, tt), and
three taps are over the 3 deg aim (PH2 3.32, PH9 3.28, PH3 3.23 deg). The pull-ups' extra devices
change every seed's draws, and a sigma from 30 samples is itself uncertain by about 13%, so the
move from 3.46 deg is not read as an improvement.

### 16. A slow RST fall can leave the ring without its two tokens (open)
Every bench releases RST in 50 ps through 1 kOhm. Runs outside the benches with RST falling over
a couple of ns or more left the ring with no token (no PH edge) or the wrong number (phases never
in order) until RST rose again; no bench of this project reproduces them. Cause, from
shard_tokrst: the pull-downs let go as RST passes the NMOS threshold, while the pull-ups follow
inverters on VRING that trip near VRING/2, so on a slow fall the stages are released at different
moments and stages 0 and 2, held against both inputs, move while their neighbours are still held.
Fix so far: the datasheet requires the benches' edge (review row G1). The circuit fix, releasing
every stage's pull-down and pull-up at one moment, is not made, and needs a slow-fall bench with it.

## Layout (layout/shard_core.tcl)

1. Magic exits 0 after an error in a script, so a broken script left an old or no GDS behind
   without a failing status. Fix: the script's last line prints the cell's size and the make
   target checks for that line and for the GDS.
2. The generator cells take their names from Magic's random numbers, so every run wrote a GDS with
   other cell names. Fix: `random seed 1` before the first device.
3. The substrate and well contacts of a rail reached the cell's ends, where the next half's
   contact array came closer than the contact spacing. Fix: the contacts stop 0.1 um short of each
   end.
4. In the shared-drain input pair the two gate contacts sit under the fingers, 0.06 um from the
   straight source strips (Metal1 spacing, M1.b). Fix: the strips step outward at the source
   contacts, 0.2 um on the left and 0.15 um on the right, where a larger step came too close to
   the keeper NMOS's source contacts.
5. The four nodes of the end stages (n0, n4, n5, n9) carry about 0.16 fF more than the other six,
   which sets the spread at 0.96% of the 1% allowed. Its cause has not been looked into yet.

Extracted wire capacitance of the core as built (capacitance report of the shard_core sign-off run
of commit 0513020, `tclsh benches/core_caps.tcl` on Magic's extraction: the sum of the extracted
capacitors on each net, to substrate and to other nets; the devices' own capacitance is in their
models). Ring nodes n0..n4 are q0..q4 and n5..n9 are qb0..qb4; PH wires run from each tap buffer to
its pin, with the 20 fF load outside the core.

| ring node | n0 | n1 | n2 | n3 | n4 | n5 | n6 | n7 | n8 | n9 |
|---|---|---|---|---|---|---|---|---|---|---|
| wire, fF | 18.826 | 18.697 | 18.695 | 18.699 | 18.858 | 18.852 | 18.694 | 18.691 | 18.678 | 18.856 |

| PH wire | PH0 | PH1 | PH2 | PH3 | PH4 | PH5 | PH6 | PH7 | PH8 | PH9 |
|---|---|---|---|---|---|---|---|---|---|---|
| wire, fF | 2.164 | 2.205 | 2.205 | 2.172 | 2.205 | 2.211 | 2.205 | 2.205 | 2.215 | 2.205 |

Mean of the ring nodes 18.755 fF, spread (max - min) / mean 0.96% (limit 1%).

## Measurement (measure/)

- The first ring-down test case (R1) did not catch the fault it was meant to: its ringing tail
  averaged to 0.04 deg over 20 cycles, so averaging straight after lock still gave the right
  answer. Fix: a plain exponential tail on one tap, which still averages 0.46 deg in the 20 cycles
  after lock; the test now requires the difference.
- ASCII raw files read 40 times slower than binary (3.8 s against 0.08 s for 3 million values);
  the benches write binary.

## Separation bench (benches/sep.sp)

- A 1 Ohm bench rail let the chain, whose held stages draw more static current than the ring, sit
  1.3 mV low and run 0.5 ps a stage slower than the ring it copies. Fix: 0.1 Ohm (the regulator's
  closed-loop output resistance) with a 9.6 pF decap.
- Small acknowledge delays (under 60 ps) barely moved S and made a false 0.03-0.37 ps "hump" where
  the two sweep directions met. Fix: those points are dropped, and the peak refinement is refused
  where neighbouring points are unevenly spaced.
- ngspice's `$&` substitution keeps six significant digits, so the snapshot time is put on a 1 ps
  grid.
- Two upstream stages were too few: the driven ends' clean edges moved stage i's firing by 2-4 ps
  against the ring. Four upstream stages.

## Regulator and DAC (shard_reg, shard_dac; regloop, regstep and dac benches)

The code-step and line runs were a bench of their own (regstep) that repeated regloop's two
transistor runs of the macro for the ring's running current at codes 0 and 31. They are now parts 3
and 4 of the regloop deck at each code, on the loop copy with its break closed: the step into that
code from the other end of the range, and the line sweep at that code. At tt the figures moved by
under 0.03 ns and 0.001 mV (settle 97.25 and 92.50 ns against 97.24 and 92.52 ns, line 1.524 mV
against 1.524 mV; `signoff sim signoff/shard.toml regloop --corner tt`), and ten macro runs at a
5 ps step left the sign-off run. The first cut of the merged deck failed every loop analysis (the
copy's operating point 0.70 V off): with cl = 0 the buffer's term `{1 - cl} * v(fbo)` gave 1.0 V
with fbo at 1.2 V, so fb sat at 1 V; written `(1 - {cl}) * v(fbo)` it gives the node (a small deck
with both forms side by side). The items below name the bench as it was when each was
found.

1. sg13_lv fingers wider than 10 um give wrong currents: one 40 um finger of sg13_lv_pmos
   (L = 2 um) needed V_SG 0.63 V for 10 uA where four 10 um fingers needed 0.50 V, and a pass device
   of 20 um fingers (L = 0.15 um) carried a quarter of the current of 10 um fingers at the same bias.
   Fix: every finger 10 um or less (pass 250 x 10 um, mirror 5 x 5 um, tail 3 x 4 um).
2. The first cut lost regulation at ss cold, code 31 (VRING 1.05 V for 0.90 V): a 2/1 mirror
   needed V_SG 0.73 V at VDD 1.08 V, so the input device under it was in triode. Cause: the NMOS-input
   OTA's input range ends at VDD - V_SG(mirror) + V_TN. Fix: a wide mirror (V_SG 0.52 V), a 2/1
   input pair in strong inversion (tail low), and a pass wide enough that its gate stays near 0.53 V.
3. A wider, faster input pair (W/L 4-6) lifted the tail and crushed the pair at the same corner
   (static error 15-107 mV, line regulation up to 100 mV). Fix: W/L 2; a 4/2 pair (half the
   offset) gave 3.6 mV line regulation at ss hot, code 31, so it was not taken.
4. A 30/2 mirror put its pole near 20 MHz against a 10 MHz crossing and cost 6-8 degrees (72.6
   deg at ss cold, code 0). Fix: L = 1 um (79.3 deg).
5. Line regulation reached 2.5 mV of the 3 mV budget at ff cold, code 31, once the ring grew
   (L = 0.15 um stage: 5.6 mA at code 31). Cause: at VDD 1.08 V the pass is near triode and the
   OTA's systematic error is largest where its gain is lowest. Fix: pass 1500 -> 2500 um, mirror
   15/1 -> 25/1: 0.8-1.4 mV (regstep bench, every corner), crossing 15% lower.
6. regloop: the ac vectors were not saved (`.save` limits every analysis). Fix: saved.
7. regloop: the loop copy's operating point (DAC, regulator, ideal current sink) failed every
   homotopy at ss cold and ngspice went on from the last iterate (fb at -3.4 V). Cause: gmin
   stepping pulls the DAC string, and so vset, towards 0 V while an ideal sink keeps drawing. An
   ideal vset source converged but read 1-1.6 deg optimistic (the DAC's source impedance counts).
   Fix: the sink is I = Iset tanh(v / 50 mV), exactly Iset at the rail; the copy keeps its
   shard_dac; an explicit operating point is checked (copy within 10 mV of vset) before each ac.
8. regloop: a count-based window of ring cycles overran the run at ss hot, code 0 (the ring slows
   as the rail recovers after release). Fix: the average runs from the first to the last rising
   crossing of PH0 after 40 ns, a whole number of cycles; tstop 100 ns.
9. regloop: once the window was shortened to 20 cycles and 2 spare at the slowest ring (74 ns in
   place of 100 ns), the copy's operating point at ss cold, code 0 failed every homotopy again
   (singular matrix in the DAC string) for a sink of 0.7476 mA, where 0.7449 mA had converged.
   Fix: `.option rshunt=1e12` (1 TOhm from every node to ground); both sinks converge to the same
   point and no figure moves. (Removed again with the NMOS switches, item 12.)
10. The DAC's string of 158 segments (2 um steps, and the top and bottom built of the same steps)
   was more than half of every macro run's devices. Fix: 39 segments: 31 steps of 10 um, a top
   segment of 158.95 um (15.5 steps, one pair of heads for 15.5, matched at typical) and a bottom of
   seven such segments. The heads are 2.7% of a 10 um step (12% of a 2 um one), and the kit gives
   them no process corner and -950 ppm/K against 170 ppm/K for the body, so the long end segments
   move the ratio by at most 0.6 mV over the corners (2.9 mV with 2 um steps). The dac bench keeps
   INL at 0.62 mV at worst and every step at 6.43 mV or more (CI run).

11. The DAC's tree was 62 transmission gates, and a macro run with an ideal source in place of
   the DAC took half the time (CPU of `signoff sim signoff/shard.toml supply --corner tt --at
   code=31`: 87 against 168 s), all of it in device
   evaluation (the same 16,300 time points; matrix load 47 against 82 s). Fix: PMOS switches alone.
   With the gate at VSS every tap of 0.70-0.90 V sees V_SG of 0.70 V or more, and the tree carries
   no DC current into the OTA's gate, so the NMOS half added nothing. The same run took 146 s. The
   dac rows are unchanged at every corner (INL 0.62 mV at worst, every step 6.43 mV or more, string
   2.73 uA at most), and the code steps settle a little faster without the NMOS capacitance
   (ss_cold: 95.4 and 87.0 ns against 96.6 and 91.6 ns, regstep bench).
12. regloop: with the PMOS-only tree the run at ff_cold, code 0 stopped at its first time step
   ("timestep too small", node vdd, at 50 fs) in the sign-off run of commit 0513020, and reg_pm
   and reg_pm_reset had no value there; the other nine runs were unchanged. The cause is the
   1 TOhm shunt of item 9: the same deck without it ran. Fix: the shunt is gone. Without the
   NMOS switches the copy's operating point converges at every corner and code without it, and
   the nine other runs give the same margins to 0.001 deg (`signoff sim signoff/shard.toml
   regloop --corner C --at code=0,31` at all five corners: worst 81.18 deg running, 82.26 deg at
   the reset current, both ss_cold, code 0; ff_cold, code 0 gives 82.55 and 83.02 deg).

## Trim: logic, model, tester and trim bench

1. The trim bench's first form (a search on transistor runs) took the frequency over 30-50 ns
   after the release from the reset operating point, while the rail was still recovering from
   the release: at ss_cold, code 31, VRING averaged 0.912 V over 2-12 ns and 0.901 V over
   42-52 ns (0.898 V settled in the lock bench), so it read 1.969 GHz against 1.939 GHz settled.
   Fix: the search now runs on the model, and the one transistor run at the code found goes to
   162 ns and measures over its last 30 ns. The bench fails when the rail still moves more than
   LSB/4 (1.6 mV) between the last two 30 ns windows; it moved -0.19 mV at tt, code 18
   (`signoff sim signoff/shard.toml trim --corner tt`), and at ss_cold, code 31, VRING read
   0.8976 V, the lock bench's settled value.
2. The model stepped its phases in `#` delays at the 1 ps precision of the logic's timescale, so
   every tenth of a period (51 ps at 1.95 GHz) was rounded and PH0 counted 0.45% fast (7843
   against 7808 edges over 4 us at code 16). Fix: the model and the simulated device use a 1 fs
   precision; the count then agrees with the model's own frequency to one edge.
3. The model read its code while the logic was still in reset, an unknown index, and stopped with
   f = 0. Fix: the model waits for a known code before it starts, and stops with an error if the
   code becomes unknown later.
4. Icarus 13 compares a `case` on a string variable wrongly (an operand width error at run time),
   so the simulated device's command decoder is an if-else chain.
5. The regulator's DC sweep at VDD = 1.32 V found a second solution at VRING = -12.9 V: the ring's
   load, linear in VRING beyond its table, sourced current below 0 V. Fix: the load is never
   negative and goes to zero at 0 V (trim_reg.sp).
6. ngspice keeps a `let` vector with the plot that was current when it was made, so the supply's
   ends read after a new DC sweep were missing. Fix: they are kept as `set` strings and the sweeps
   are read by plot name (dc2, dc3).
7. Messages on ngspice's standard error ran into the echoed lines of the same log ("vring 17
   0.809385Note: ..."), and the bench found 31 codes of 32. Fix: standard error goes to its own
   file, which is still searched for errors.
8. doc/trim.md first refused codes 0 and 31 outright. At ss_hot the search ends at code 31 with
   the ring at 1.977 GHz, which is within the specification's 3%, so that rule would refuse good
   parts. The tester now converts TRIM_COUNT at its own REFCLK and refuses a count more than 3%
   from 2.000 GHz. A 25 MHz REFCLK still ends at code 0 with twice the count and is refused; so
   is ss_cold, where code 31 counts 618 (1.931 GHz on the model, 1.939 GHz on transistors).

9. With the ring's real load the model reads 0.5-0.6% low at every corner (trim bench, `make
   model-records`): the core on the bench rail runs that much slower than in the macro at the
   same mean VRING. The regulated rail is not a stiff source at the ring's own edges, and the
   bench's 0.5 Ohm source with 15 pF is. Left as it is: the error is a third of the 1.5% limit
   and the same sign everywhere.
10. The PH pins now carry the trim clock's input buffer (shard_phload, about 1.1 fF of gate each,
    the same on all ten). The trim bench's ring runs carry it too; the mismatch bench (mc.sp) does
    not, to keep its 60 runs short (the bench's own comment).

11. With the trim clock's input buffers, the divider and the level shifter in shard_top (commit
    21a3ace), the lock bench's operating point at ss_hot did not converge at codes 0 and 31
    ("Transient op failed, timestep too small" at the `op` after the power-up run), so lock,
    startup, phase_sys, reset_hold, reach_low and reach_high had no value there in the CI run of
    21a3ace, which failed. Cause: in shard_phload the input inverter's NMOS is footed by en, so with
    en low and PH high both of its devices are off and its output floats. The held ring leaves six
    PH pins high, and each floating node drives the divider's clocks. Fix: a minimum PMOS pulls
    that node to the rail while en is low (with en at VDD its gate is above its source, off). On
    that run's deck at ss_hot, code 0, the operating point then converges in 2.7 s with no gmin
    stepping, against 73 s to the failure; `signoff sim signoff/shard.toml lock --corner ss_hot
    --at code=0,31` meets lock (3.72 ns), phase_sys (0.39 deg) and reset_hold (7.92%), and `signoff
    sim signoff/shard.toml div --corner ss_cold` meets the div rows (ratio 3.997-4.009, off
    current 0.0012 uA).

12. Every macro run's CPU doubled with the trim clock's front end attached: the lock deck at tt,
    code 16 took 155 s of CPU against 70 s without it (same 16,825 time points, and 66,769 against
    61,570 Newton iterations; the device load time went from 74 to 151 s). The cost is the model
    evaluation of about 170 more MOS, static as they are with trim off. Fixes: the eight taps that
    don't clock the divider carry the buffer's input stage alone (shard_phin, four devices for
    eight, and the first stage of shard_phload itself, so the two cannot drift apart; the pin sees
    the same two gates and the same held node behind them), and the decks that run with trim off
    load trim_clk with the flip-flop's clock pin capacitance (2.8 fF, kit Liberty) in place of the
    flop's 34 devices, since the level shifter holds trim_clk low there. With both, the same deck
    took 126 s. The div bench, in trim mode, keeps the flop.

## Model records (make model-records)

The trim bench at every corner, then the model's f at the 32 codes (PH0 counted over 4 us after a
1 us wait) and its trim at each REFCLK case (scripts/model_records.tcl), run on commit 21a3ace.
The full f-against-code table is printed by the target; doc/freq-code.png plots it.

| corner | f at code 0 / 16 / 31 (GHz, model) | 50.000 MHz | 50.005 MHz | 49.995 MHz | 25 MHz |
|---|---|---|---|---|---|
| tt | 1.236 / 1.915 / 2.593 | code 18, count 641, accepted | 18, 642, accepted | 18, 642, accepted | code 0, refused |
| ss_hot | 0.905 / 1.436 / 1.965 | code 31, count 629, accepted | 31, 629, accepted | 31, 629, accepted | code 3, refused |
| ss_cold | 0.675 / 1.281 / 1.927 | code 31, count 617, refused (-3.6%) | 31, 616, refused | 31, 616, refused | code 9, refused |
| ff_hot | 1.913 / 2.610 / 3.280 | code 2, count 640, accepted | 2, 640, accepted | 2, 639, accepted | code 0, refused |
| ff_cold | 1.689 / 2.545 / 3.391 | code 6, count 640, accepted | 6, 641, accepted | 6, 641, accepted | code 0, refused |

Failures: at ss_cold every trim within REFCLK's tolerance is refused, because code 31 runs 3.6%
below 2.000 GHz on the model (3.1% on transistors): the reach_high miss. Every 25 MHz case is
refused, which is the expected outcome.

## Trim logic flow (flow/flow.tcl)

1. OpenSTA leaves out the pulse-width checks of any clock that an exception starts from, so the
   pulse report came out empty. Fix: the crossing exceptions name register lists, and the script
   fails unless every register's clock pin shows both its high and its low check.
2. The ORFS session holds one trim_clk period for both Liberty corners. Fix: the flow repairs at
   the slow corner's period, which binds because the slow cells take about 2.3 times as long; the
   timing of the figures loads one corner a session (TRIM_LIBERTY_CORNER).
3. The platform reads ABC's period from the SDC's `-period` text, which is a computed value here.
   Fix: ABC_CLOCK_PERIOD_IN_PS in the configuration.
4. The core's lower-left corner snapped up to a whole row (IFP-0028). Fix: the core starts at
   18.90 um, five rows of 3.78 um.
5. The kit's Liberty differs from the flow platform's copy in footprints and pin capacitance.
   Fix: the configuration names the kit's files.
6. On a bare block the minimal DRC deck gives 15 markers, all density rules. Fix: the deck runs
   with its density rules off; density is checked once the chip is filled.
7. The counter's slow path missed setup by 0.10-0.19 ns through its 12-bit saturation compare in
   series with the increment, and no flow setting closed it. Fix: a saturation flag registered
   one count early (slow setup slack +0.060 ns).

## Corner crossings

The locked corners pair slow transistors with the low supply and fast ones with the high supply,
and the passives always with the transistors. Each block's shortest bench was run once, outside
CI, at the four crossings the specification's ranges also allow (benches/crossings/corners.toml):
slow cold at 1.32 V (ss_cold_1v32), fast hot at 1.08 V (ff_hot_1v08), and the passives against the
transistors at the supply end that binds, fast hot with slow resistors and capacitors at 1.32 V
(ff_hot_slowrc) and slow cold with fast ones at 1.08 V (ss_cold_fastrc). The regulator ran at the
end of the trim range that binds there (slow: code 31, fast: code 0), the macro at both ends.
Command: `make crossings` on commit 0513020 (the PMOS-only DAC tree, 20 um reset pull-ups, the
single-finger core as drawn by layout/shard_core.tcl, extracted), which runs `signoff sim
benches/crossings/shard.toml BENCH --corner C --at code=N` and the core bench through
benches/crossings/shard_core.toml. The crossing configuration judges reach_low and reach_high on
both codes of one lock run, so its own lines read "missed" for the code each row does not name;
the table gives the frequency at each code. Every row holds at the crossings except reach_high,
which is pending at the locked corners as well.

| block | bench | crossing | figures | result |
|---|---|---|---|---|
| shard_dac | dac | ss_cold_1v32 | INL 0.13 mV, smallest step 6.44 mV, string 2.24 uA | met |
| shard_dac | dac | ff_hot_1v08 | INL 0.17 mV, smallest step 6.46 mV, string 2.69 uA | met |
| shard_dac | dac | ff_hot_slowrc | INL 0.50 mV, smallest step 6.43 mV, string 2.20 uA | met |
| shard_dac | dac | ss_cold_fastrc | INL 0.61 mV, smallest step 6.47 mV, string 2.73 uA | met |
| shard_reg | regloop, code 31 | ss_cold_1v32 | margin 84.5 deg (84.8 at the reset current), crossing 9.1 MHz, loop gain 53.6 dB | met |
| shard_reg | regloop, code 0 | ff_hot_1v08 | margin 84.0 deg (84.3), 7.7 MHz, 52.4 dB | met |
| shard_reg | regloop, code 0 | ff_hot_slowrc | margin 83.9 deg (84.2), 7.2 MHz, 55.5 dB | met |
| shard_reg | regloop, code 31 | ss_cold_fastrc | margin 85.1 deg (85.6), 9.1 MHz, 40.8 dB (the headroom case) | met |
| shard_core | core | ss_cold_1v32 | core_phase_sys 0.395 deg | met |
| shard_core | core | ff_hot_1v08 | core_phase_sys 0.234 deg | met |
| shard_core | core | ff_hot_slowrc | core_phase_sys 0.247 deg | met |
| shard_core | core | ss_cold_fastrc | core_phase_sys 0.390 deg | met |
| shard_top | lock, codes 0 / 31 | ss_cold_1v32 | lock 4.88 / 1.32 ns; 0.677 / 1.950 GHz; VRING 0.7016 / 0.8991 V; phase_sys 0.50 / 0.30 deg; reset hold 8.7 / 8.0%; start-up 94 ns | met; reach_high missed (1.950 GHz) |
| shard_top | lock, codes 0 / 31 | ff_hot_1v08 | lock 1.32 / 0.79 ns; 1.923 / 3.293 GHz; VRING 0.7026 / 0.8987 V; phase_sys 0.28 / 0.21 deg; reset hold 7.1 / 8.6%; start-up 100 ns | met |
| shard_top | lock, codes 0 / 31 | ff_hot_slowrc | lock 1.34 / 0.81 ns; 1.926 / 3.302 GHz; VRING 0.7032 / 0.8999 V; phase_sys 0.27 / 0.21 deg; reset hold 6.9 / 7.6%; start-up 94 ns | met |
| shard_top | lock, codes 0 / 31 | ss_cold_fastrc | lock 4.81 / 1.30 ns; 0.673 / 1.940 GHz; VRING 0.7008 / 0.8978 V; phase_sys 0.50 / 0.31 deg; reset hold 9.0 / 8.5%; start-up 101 ns | met; reach_high missed (1.940 GHz) |

## CPU time

The sign-off run's CPU, measured side by side on one 8-core machine on 2026-12-22 with
`/usr/bin/time signoff run signoff/shard.toml` (user plus system time of the command and all its
simulations), both runs at once:

| run | signoff/shard.toml | signoff/shard_core.toml | total |
|---|---|---|---|
| first cut (commit 648b4ad, schematic with estimated wire loads, `-j 3`) | 22,411 CPU-s (wall 7,676 s) | none | 22,411 CPU-s |
| this revision (commit a414297, extracted core, `-j 4`) | 7,095 CPU-s (wall 1,901 s) | 256 CPU-s (wall 114 s) | 7,351 CPU-s, 32.8% of the first cut |

The limit is 40%. A later run of commit 0513020 alone on another 8-core machine (`-j 6`) took 6,258
CPU-s for signoff/shard.toml (wall 1,107 s), without 70 s or so of the regloop run that stopped at
its first step there (regulator item 12). Its run folders, summed by bench with `tclsh
scripts/cpu_sum.tcl build/signoff/shard` (each folder's first to last file time, so post scripts
included): lock 1,076 s (11 runs), mc 1,856 s (60), trim 1,281 s (5 searches), regstep 849 s (5),
supply 828 s (10), regloop 698 s (10), sep 306 s (1), dac 3 s, faults 4 s; 6,901 s in all. The CI
run of commit 3e799ec (`.ci/run` on a clean clone with an empty HOME, on that machine, nothing else
running) took 971 s of wall time for pytest, the layout and both sign-off runs; its folders sum to
7,384 s (signoff/shard.toml 7,151 s with all ten regloop runs, signoff/shard_core.toml 233 s). On a
2-core machine the two runs need about 3,700 s of wall time with both cores busy, within CI's 120
minutes.

What changed, each with the rows it feeds unchanged:

- lock: the 2 us power-up at a 10 ps step ran in each of the ten lock runs (41% of the first cut's
  CI run, summed over its run folders). The power-up now runs at 1 ns steps (the rail's start-up has
  no fast edges), and the lock part starts from the reset operating point and runs 167 ns.
- DAC: 158 segments and 62 transmission gates, more than half of every macro run's devices, are
  now 39 segments (regulator item 10) and a PMOS-only tree (item 11): a supply run at tt, code
  31 took 146 s against 168 s with the gates (87 s with an ideal source).
- mc: the 60 mismatch runs (24% of that CI run) simulate the extracted core alone on a bench rail
  for 135 ns, not the whole macro.
- supply 102 -> 72 ns, regloop and regstep 100 -> 74 ns (each window still 20 cycles or more at
  the slowest ring).
- layout: one gate finger a device (note 14): the extracted core has 160 MOS, not 280, and the
  core bench takes 45 s at tt against 73-84 s.

### With the trim part

The CI run of commit 21a3ace (the trim front end, logic bench, flow and div bench added) took
2,522 s of wall time on an 8-core machine and about 15,660 CPU-s, with the two sign-off runs one
after the other. Every macro run's CPU had doubled (trim item 12), the div bench added ten macro
runs, the logic bench ran its Icarus parts one after another (about 224 s, once more for its
planted fault, alone at the end of the run) and the flow added about 265 s of wall time.

A sign-off run of signoff/shard.toml alone, on the same machine, with the input buffer's fix and
the input stage alone on eight taps (`/usr/bin/time signoff run signoff/shard.toml`): 2,179 s of wall time, 14,099 CPU-s
of user time. Its run folders by bench (`tclsh scripts/cpu_sum.tcl`, first to last file time of
each folder, so waits for a core count too): lock 2,349 s (11 runs, 141-371 s each: the code-31
runs at the fast corners cost twice the code-0 runs), mc 2,048 s (60), div 2,091 s (10), regstep
1,768 s (5), supply 1,794 s (10), regloop 1,423 s (10), trim 1,750 s (5; the tool sums it twice),
sep 358 s, logic 223 s, flow 265 s, the faults 457 s.

What changed after it, each with the rows it feeds unchanged or as recorded:

- trim_clk's load in the trim-off decks is the flop's pin capacitance (trim item 12).
- regloop takes regstep's step and line runs on its loop copy (regulator section): ten macro runs
  at a 5 ps step fewer, settle and line figures within 0.03 ns and 0.001 mV at tt.
- The logic bench runs its thirteen Icarus parts and the reset test as child processes, as many
  at once as there are cores: 35 s of wall time against 224 s. Under the sign-off, nproc read 1
  (OMP_NUM_THREADS = 1 for the simulators), so the first CI run below still ran them one at a
  time; the count now leaves that variable out.
- The div bench's trim-mode run stops at 50 ns above code 15 (80 ns before), and runs again to
  80 ns if fewer than eleven trim_clk edges fall in it: 206 s against 331 s at ff_cold, code 31.
- The two sign-off runs share the cores (Makefile).

The CI run of commit 217e9b0 (all of these but the div bench's shorter run and the worker count
that leaves OMP_NUM_THREADS out): 2,034 s of wall time for
`make test`, 12,981 CPU-s of user time; the spec checks ended at 1,782 s, and the logic bench's
rerun for its planted fault took the last 241 s on one core.

The CI run of commit ac9ec40 (all of them): 1,620 s of wall time for `make test` and 1,622 s
(27 min) for the whole of `.ci/run` on a clean clone with an empty HOME, 8 cores, nothing else
running; 12,046 CPU-s of user time (`time bash .ci/run`). The spec checks ended at 1,578 s, the
logic bench took 57 s and its rerun for the planted fault 31 s, and the last bench to end was div.
The CI run of commit cb06132 (the same benches and circuits; only documents changed) gave the
same figure in every row, and took 1,782 s for `make test` and 29 min 44 s in all, with 13,184
CPU-s of user time: the same work varied by 9% of CPU between two runs on that machine, so the
30-minute aim holds with little margin. The CI run of commit d1d24d6 (the trim clock's input stage
as one subcircuit, shard_phin; the same devices) gave the same figure in every row again, in
1,770 s for `make test` and 29 min 32 s in all, with 12,960 CPU-s. On a 2-core machine that CPU needs about 6,000-6,600 s of
wall time with both cores busy, within CI's 120 minutes.

The CI run of commit 045f06d (only documents changed) gave the same figure in every row on an
8-core machine (Intel Xeon Processor @ 2.00GHz, nothing else running): 3,966 s of wall time for
the whole of `.ci/run` and 28,906 CPU-s of user time (`time .ci/run`), the spec checks ending at
3,851 s. The same work took 2.2 times the CPU of the runs above, so the 2-core estimate above
holds only on a machine as fast as theirs; at this speed two cores would need about 14,500 s,
over CI's 120 minutes.

## Limits still missed: attempts

### sep_hump (at least 0.2 ps at typical): missed, three attempts

The separation bench builds the paper's closed loop: a chain of real stages loaded as in the ring,
started from the locked ring's own node voltages, stage i+2 acknowledged by a real stage i+3 one
stage delay after it fires (benches/sep.sp). The hump needs stage i+1, held against its
acknowledge, to settle into a steady divided level; here the level keeps drifting until i+1 loses
its state, so D keeps rising past the nadir and no local maximum appears where the chain holds.

| attempt | what changed | figure |
|---|---|---|
| 1 | first stage: L = 0.13 um, PMOS/NMOS 1.5, 3 um NMOS | hump 0 ps; charlie 26.3 ps; nadir 105.5 ps at S = 113 ps, then +0.38 ps/ps up to 126.2 ps at S = 207 ps, where stage i+1 flips by itself (a lone stage held against one input sat at q 0.25 V, qb 0.39 V) |
| 2 | L = 0.15 um, PMOS/NMOS 2.0, 3.5 um NMOS (the stage as built: the hold improves to q 0.11 V, qb 0.62 V) | hump 0 ps; charlie 29.9 ps; nadir 117.7 ps at S = 142.9 ps, then +0.45 ps/ps up to 144.8 ps at S = 260 ps (CI run) |
| 3 | L = 0.20 um, PMOS/NMOS 2.5 (stage only, in a copy of the project; the ring 15% slower again) | hump 0 ps; nadir 134.7 ps at S = 176 ps, then a slow rise to 137.3 ps at S = 218 ps where the chain stops holding (`signoff sim ... sep --corner tt` on the copy; the sweep's early end made the post script refuse the run, the points were read from its raw file) |

Also tried on the bench, not adopted: longer chains (six, nine and ten stages) gave the same
shape; letting the far end keep running at the ring's rate gave a local maximum (22.3 ps at
S = 308 ps), but that maximum is set by a far-end token which in the five-stage ring is stage i's
own request, so it is not the ring's curve. The keeper ratio (1.5x, fixed by the specification)
and the rail (0.70-0.90 V) are the levers that would move the hold; neither is ours to change.
The row stays in signoff/pending with its figure.


The separation bench on the new stage (CI run): charlie 16.5 ps, hump 0 ps, the nadir and the
curve's shape as before (doc/sep-curve.png).

### reach_high (f at code 31 at least 2.000 GHz at every corner): missed, three attempts

The trim range must bracket 2.000 GHz at every corner. The first cut measured f(ss_cold, 31) /
f(ff_hot, 0) = 1.594 / 1.500 = 1.063 (lock bench, CI run of the first cut), with 2.000 GHz at
typical at code 28: the ring had to become about 1.29 times faster at the same rail without
widening its spread between corners.

| attempt | what changed | f(ss_cold, 31), f(ff_hot, 0), ratio | other figures |
|---|---|---|---|
| 1 | stage PMOS at L = 0.13 um, NMOS at 0.18 um, input NMOS 5 um, tap buffer input 2 um / 2 um at L = 0.13 um, 3.5 fF estimated wire (ideal rail, schematic) | 2.000, 1.923, 1.040 | random phase 7.7 deg rms (tap buffer, note 10); sets of this size took 5.4-5.9 mW at 2 GHz once 22 fF of drawn wire was put in |
| 2 | a search over 24 size sets with the drawn wire (22 fF a node) and the 5 mW budget at 2 GHz (ideal rail, schematic) | best 1.758, 1.713, 1.026 within 5 mW; 1.596, 1.513, 1.055 for the set handed to the layout (PMOS 0.135 um, NMOS 0.2 um, 4 um) | every set within 5 mW stayed 12-20% short |
| 3 | the stage as built (PMOS 0.13 um, NMOS 0.2 um, input NMOS 4 um, PMOS/NMOS 1.8), tap buffer input at L = 0.2 um, drawn: (a) two fingers a device, 18 um pull-ups, 18 fF a node; (b) one finger a device with the input pairs around a shared drain (note 14), 18 um pull-ups; (c) as (b) with 20 um pull-ups (note 15), as built | (a) 1.920, 1.914, 1.003; (b) 1.953, 1.935, 1.009; (c) 1.939, 1.923, 1.008 (lock bench, extracted core: (a) CI run of the two-finger core, (b) sign-off run of commit 2d5ec30, (c) sign-off run of commit 0513020) | (c): ss_hot 1.977 at code 31; 3.92 mW at the trimmed code; random phase 3.32 deg worst tap; reset hold 8.98% (9.78% for (b)) |

Analysis. The ratio is set by the devices: both the PMOS length that gives the speed (note 9) and
the regulator's static error, which grows with the load step between the codes (+2.7 mV at ff_hot,
code 0 and -2.2 mV at ss_cold, code 31: VRING against vset in the lock runs), take it from 1.045 on
the ideal rail to 1.003-1.009 in the macro (attempt 3). A longer PMOS raises the ratio (0.14-0.16 um
gave 1.09-1.13 on the ideal rail) but cost 5-12% of speed, which wider stages did not buy back:
above 5.5 um a stage set started in wrong modes at some corners. Two OTA changes (a 50/2 mirror, a
4/2 input pair) and a longer pass device (L = 0.2 um) moved the regulator's error by 1 mV at most
(DC operating points with the ring's current as a sink). A faster ring at ratio 1.008 would push
f(ff_hot, 0) over 2.000 GHz, so reach_low and reach_high cannot both be met with this ring on a
0.70-0.90 V rail. The best figure of the attempts is 1.953 GHz (3b); the 20 um pull-ups of 3c give
0.7% of it back for the reset hold's margin at ss_cold, code 0 and at the ss_cold_fastrc crossing,
so the row stays in signoff/pending with the figure as built, 1.939 GHz. reach_low holds (1.923 GHz
at most, ff_hot). If the specification's owner judges the row out of reach, its out_of_reach entry
is theirs to add.


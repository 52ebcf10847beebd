# SHARD design notes

Each design failure met while building the first cut, with its cause and fix; each attempt at a
limit still missed, with the figure it gave; and the CPU times that set the CI budget (design
review R12). All figures are schematic (estimated wire loads), from ngspice runs on the kit's
models; the run or deck that gave each is named beside it. Exploration decks ran in a run folder
outside the project with the project's subcircuits and an ideal rail where said so; the benches'
figures come from `signoff sim signoff/shard.toml BENCH --corner C`.

## Core: stage, reset, tap buffer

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

### Frequency reach of 0.70-0.90 V (design review R13; the freq_trim row is issue 3's)

f at codes 0 and 31 (lock bench, CI run): tt 0.952 / 2.110 GHz, ss_hot 0.738 / 1.678,
ss_cold 0.536 / 1.594, ff_hot 1.500 / 2.687, ff_cold 1.260 / 2.662. The budget asks
f(0) <= 1.90 and f(31) >= 2.10 GHz at every corner: both slow corners fall short at code 31
(the transistor search ends at code 31 with 1.692 and 1.606 GHz), and typical has 5% of reach
above 2 GHz. Analysis: near threshold the ring's frequency moves about 3.2% per 1% of VRING
(typical, codes 16 to 31) and
the slow corners sit 20-25% below typical at the same rail; reaching 2 GHz at ss_cold needs about
0.97 V on the ring, beyond the DAC's range and beyond the regulator's headroom at VDD = 1.08 V. The
first stage (L = 0.13 um) reached 1.81 GHz at ss_cold, 0.9 V on an ideal rail, and still fell
short, at 9.5 deg rms of random phase. The review decides between out_of_reach and a coarse range
step (design review R13); it would have to add reach at the slow corners, not only slow the ring
down at the fast ones.

## CPU time (design review R12)

Measured in the CI run (`signoff run signoff/shard.toml` on 8 cores, one ngspice thread a run,
each run's time from its folder's first and last file):

| run | time, one thread |
|---|---|
| lock (shard_top from power-up: 2 us, then 190 ns) | 205-268 s, 221 s at typical |
| mc (from the operating point, 142 ns), 60 runs | 19-26 s each |
| supply (two runs of 102 ns) | 71 s |
| regloop | 48-54 s |
| regstep | 104 s |
| sep | 89 s |
| trim (5-6 runs of 52 ns) | 60-82 s |
| pytest (tests/) | 7 s |

The whole sign-off run: 771 s wall, 5769 s of CPU on 8 cores. The whole `.ci/run` on a clean
clone with an empty HOME: 768 s wall on 8 cores (pytest 6.5 s, the sign-off run 759 s), against
the 30-45 minutes CI aims at. More than half of a macro run's
CPU is the trim DAC (158 rppd segments and 62 transmission gates are evaluated at every step,
static as they are): on an earlier core the mc deck took 12 s with ideal stand-ins for the DAC
and the regulator, 15 s with the real regulator alone and 35 s with both (one thread).

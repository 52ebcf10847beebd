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
                string, 5-level      PMOS pass 2500 um,    v                              v
                PMOS switch tree     Miller cap_cmim   shard_core = shard_ring + 10 x shard_tapbuf
 IBIAS 10 uA -----------------------> (bias)           (5 x shard_stage, 5 x shard_tokrst) --> PH[9:0]
 RST (VDD logic) -------------------------------------> token reset

 ring: stage i takes a = q(i-1), ab = qb(i-1) (request) and b = qb(i+1), bb = q(i+1) (acknowledge)
 taps: PH0..PH9 = q0, qb3, q1, qb4, q2, qb0, q3, qb1, q4, qb2 (PHk at 36k degrees), 20 fF each
 reset: (q0..q4) = (1,1,0,0,0), two tokens; RST high from power-up until VRING has settled
```

Still to come: the real-number model, the trim logic with its flow, the divide-by-2 and level
shifter of the trim counter, the Tcl tester procedure and the datasheet. Each is a row of
`signoff/pending`.

RESULTS

## Use

Two commands, from a clone on a machine with ngspice, Magic, the IHP SG13G2 kit under `$PDK_ROOT`,
python3 with numpy, and the sign-off command `signoff`:

    make demo     # the main job: the macro from reset at typical, trim code 16, on the extracted
                  # core; prints lock time, frequency and the ten phase errors
    make test     # the tests: pytest on the measurement code, the core's GDS, then the sign-off
                  # runs of signoff/shard.toml and signoff/shard_core.toml

`.ci/run` installs what the tests use (pytest and numpy from PyPI) and calls `make test`. Other
targets: `make sim BENCH=lock CORNER=tt AT=code=31` (one bench at one corner while designing),
`make layout` (build/layout/shard_core.gds, never committed), `make layout-png` (the picture
above, with KLayout's Python module), `make plots` (doc/sep-curve.png; installs matplotlib) and
`make crossings` (each block's shortest bench at the corner crossings, outside CI).

`signoff` is the project's sign-off command and a tool the project needs. Only its last line
`SIGNOFF PASS` is a sign-off. `SIGNOFF OPEN` means that every item that failed is on the pending
list, `signoff/pending`, which CI prints. signoff/shard_core.toml ends PASS, and signoff/shard.toml
ends OPEN: reach_high and sep_hump are missed, and the model and trim logic rows are not built.

## Layout of the project

| folder | what |
|---|---|
| spice/ | one subcircuit a file: shard_stage, shard_tokrst, shard_tapbuf, shard_ring, shard_core, shard_reg, shard_dac, shard_top |
| layout/ | shard_core.tcl, the core drawn with the kit's Magic device generators |
| benches/ | ngspice decks: lock, mc, sep, supply, regloop, regstep, dac, core; trim.py with trim_run.sp and core_caps.tcl (command benches); crossings/ |
| measure/ | the crossing-time measurement: raw files, crossings, lock, phase error, supply, separation curve |
| tests/ | pytest of measure/ and the capacitance report on synthetic waveforms of known phase (cases in tests/cases/), and the planted faults (tests/faults/) |
| signoff/ | shard.toml (kind models), shard_core.toml (kind analog), the locked limits files, pending |
| doc/ | design-notes.md, design_review.rst, trim.md, the plots |
| scripts/ | plot_sep.py, layout_png.py, cpu_sum.tcl |

# Trim mode: the rules the trim logic is built to

Not built yet: the trim counter's divide-by-2 (shard_div2), its level shifter (shard_ls), the
SystemVerilog SAR logic (rtl/shard_trim.sv), the real-number model (model/shard_model.sv) and the
Tcl tester procedure. Each stands in signoff/pending. This page fixes what they are built to, so
that the logic, its bench and the model agree on one reference.

What exists now is the first form of the trim command bench (benches/trim.py): a 5-bit successive
approximation and a nearest-code step on short transistor runs, each started with the rail already
settled at its code. It measures the frequency from the taps' crossing times; it counts nothing
against REFCLK, and says nothing about the wait a code step needs.

## Reference clock, count window and target

| quantity | value | reason |
|---|---|---|
| REFCLK | 50.000 MHz, +-100 ppm, VDD-level logic | a common board and tester reference; its error is 50 times below one count |
| count | PH0 through shard_div2 (f/2), then the SystemVerilog counter from its second stage | the first flip-flop can't toggle at 2.0-2.3 GHz on the slow Liberty (design review R9) |
| window | 64 REFCLK cycles (1.280 us) | one count of f/2 is then 0.078% of f, a twentieth of the smallest code step (1.5%) |
| target count | 1280 counts of f/2 in the window: f = 1280 x 2 x 50 MHz / 64 = 2.000 GHz | |
| settling wait | 16 REFCLK cycles (320 ns) after every code step, before the window opens | the regulator settles to LSB/4 within 200 ns of a code step (project rows reg_settle_up and reg_settle_down); the wait is counted in REFCLK cycles, not taken from the model |
| nearest-code step | after the fifth bit, the counts at code and code + 1 are compared with 1280 and the nearer code kept | quantisation at most half the real step |

A count taken at another REFCLK frequency scales with it: at 25 MHz every count is twice the
target's scale and the search would end at the bottom of the range. So:

- the logic's bench runs the SAR against the model with REFCLK at exactly 50.000 MHz and at both
  ends of its tolerance, and has a case at a wrong REFCLK (25 MHz) whose expected outcome is a code
  at an end of the range (0 or 31), which the tester procedure must reject;
- the Tcl tester procedure states the REFCLK it applies, reads TRIM_CODE after TRIM_DONE, and
  rejects code 0 and code 31 as a failed trim (the range's ends are where a wrong reference or an
  unreachable corner lands), instead of writing them as the CODE pin setting;
- the model gives VRING a settling response after a code step (a first-order step with the time
  constant the regulator's code-step bench measures at that corner), not an instant one, so that
  logic that opens its window before the rail has settled counts a wrong frequency and fails its
  bench.

These rules stand in signoff/pending as `trim_refclk_rule` until the logic, its bench and the
model are built to them.

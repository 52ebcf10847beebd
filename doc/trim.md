# Trim mode

The ring's frequency at a given code moves by a factor of two across the corners, so every part is
trimmed once on the tester. In trim mode the macro measures its own frequency against the tester's
REFCLK and searches the 5-bit DAC code that puts it nearest 2.000 GHz. The tester reads the code
and writes it to the CODE pins for normal running.

## Signal path

PH0 and PH5 clock a transistor divide-by-2 (shard_div2) on VRING, and a second shard_div2 halves
that again. The divide-by-4 clock is taken to VDD level by shard_ls and drives the trim logic
(rtl/shard_trim.sv) as trim_clk. The kit's slow Liberty gives a lone toggle flip-flop 0.25-0.27 ns
clock to output, a 0.19 ns setup and a 0.24-0.27 ns minimum pulse, which fails at the 2.0-3.4 GHz
the search visits, so the logic never sees the ring clock itself. With TRIM_EN low the divider and
the level shifter are held and draw under 1 uA. The eight taps that don't clock the divider carry
the buffer's input stage alone (shard_phin, the subcircuit the buffer itself starts with), so
every PH pin keeps the same load.

## Counting rules

| quantity | value | reason |
|---|---|---|
| REFCLK | 50.000 MHz, +-100 ppm, VDD-level logic | a common board and tester reference; its error is 15 times below one count |
| count | trim_clk (f/4), counted by the logic | |
| window | 64 REFCLK cycles (1.280 us) | one count of f/4 is then 0.156% of f, a tenth of the smallest code step (1.5%) |
| target count | 640: f = 640 x 4 x 50 MHz / 64 = 2.000 GHz | |
| settling wait | 16 REFCLK cycles (320 ns) after every code step, before the window opens | the regulator settles to LSB/4 within 200 ns of a full-range code step (project rows reg_settle_up and reg_settle_down); the wait is counted in REFCLK cycles, not taken from the model |
| count limit | 4095, the counter stops there | a count can't wrap round to a small value |

The window's gate crosses into the trim_clk domain through two flip-flops, and the counter is read
four REFCLK cycles after the gate falls, when it has stopped. Both ends of the window pass the
same synchroniser, so its delay cancels to within a count.

## Search

The logic runs a successive approximation from the most significant bit, keeping a bit while the
count at the trial code is at or below 640:

    code = 0
    for bit in 16, 8, 4, 2, 1:
        if count(code | bit) <= 640:
            code |= bit

It then counts at code + 1 (unless that was the last trial, or code is 31) and at code itself (if
no trial was kept), and keeps whichever of the two counts nearer 640; a tie keeps the lower code.
The nearest-code step makes the quantisation at most half the real step (1.2% at most). A search
takes five to seven counts of 84 REFCLK cycles, under 12 us.

TRIM_DONE rises with TRIM_CODE (the code kept) and TRIM_COUNT (its count). While TRIM_EN is high
the DAC takes the search's code, otherwise the CODE pins. Dropping TRIM_EN ends a search and clears
TRIM_DONE; raising it again starts a new one.

## Tester procedure

tester/shard_trim.tcl holds the procedure. It states the REFCLK it applies, resets the logic,
raises TRIM_EN and waits for TRIM_DONE for at most 1000 REFCLK cycles. It then reads TRIM_CODE and
TRIM_COUNT, and while the logic still holds the code it counts PH0 for 2 us on the tester's own
frequency counter, whose timebase is not REFCLK. It drops TRIM_EN and converts the count to a
frequency at its own REFCLK: f = count x 4 x f_REFCLK / 64. The part is accepted, and the code
becomes the CODE pin setting, only when all of these hold:

| check | limit | reason |
|---|---|---|
| TRIM_DONE | within 1000 REFCLK cycles, outputs known | a search takes 424-508 cycles |
| count's frequency | within 3% of 2.000 GHz | |
| PH0 on the frequency counter | within 3% of 2.000 GHz less the counter's resolution (1.9405-2.0595 GHz) | the counter is the judge, since a count is only good to one count (0.156%) |
| count against PH0 | within 0.25% | one count, REFCLK's tolerance and the counter's resolution; a REFCLK 1% off fails it |

The checks cover the two ways a trim goes wrong. A corner the range can't reach ends at code 0
or 31: at ss_hot code 31 runs at 1.977 GHz, which is within the tolerance, while at ss_cold it
runs at 1.939 GHz, which is not. That part counts 620 or 621 depending on where REFCLK sits in its
tolerance, and a count of 621 would pass the 3% on its own (1.9406 GHz), so the frequency counter
decides. A wrong reference scales every count. At 25 MHz the search aims at 1.000 GHz, so at tt
and at the fast corners it ends at code 0. At the slow corners the range reaches 1.000 GHz, and
the search ends on a mid-range code (code 3 at ss_hot, code 9 at ss_cold) whose count looks right
at the stated 50 MHz. There the frequency counter shows PH0 at half the target.

The trim holds at the temperature it was made at. The ring's frequency at a fixed code moves by
about 10% between -20 and 85 C (the model at the fast corners: ff_hot's code 2 gives 1.79 GHz at
ff_cold, and ff_cold's code 6 gives 2.17 GHz at ff_hot), so no single code is within 3% at both
ends. The search logic is on chip, so a system that must hold 3% over temperature runs the trim
in the system, at power-up or when its temperature has moved, with a 50 MHz reference on the
board.

## Model and trim bench

The trim bench (benches/trim.tcl) runs the procedure at every corner against the logic and the
real-number model (model/shard_model.sv) in Icarus. The model's parameters come from block runs at
the same corner inside the bench: the extracted core on five bench rails from 0.70 to 0.90 V
(frequency, current, and at 0.80 V the ten phase offsets), then the DAC and regulator loaded by
that ring current (the rail at each of the 32 codes, its VDD sensitivity, and the time constant of
a code step from 8 to 24). The model's rail follows a code step as a first-order response with that
time constant, so logic that opened its window before the rail settled would count a wrong
frequency. The bench then runs the macro on transistors at the code found, with trim off, for
160 ns after reset release (the rail has recovered from the release by then), and compares the
frequency with the model's at that code.

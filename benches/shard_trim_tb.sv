// Self-checking bench of shard_trim searching against the real-number model at one parameter file
`timescale 1ns / 1fs

// Icarus 13 fails to bind a parameter passed on to the model's string PARAMS, so the parameter
// file comes in as a macro (iverilog -DMODEL_PARAMS=...).
`ifndef MODEL_PARAMS
`define MODEL_PARAMS "tests/cases/model_tt.params"
`endif

module shard_trim_tb #(
    parameter string CASE_NAME = "tt"
);

    localparam int  TARGET        = 640;
    localparam real REFCLK_NS     = 20.0;
    localparam real PPM           = 100.0e-6;

    // Seven counts (five bits, then the code and the next one) of 16 + 64 + 4 cycles, plus the
    // enable's two-stage synchroniser and the idle and done states.
    localparam int  DONE_LIMIT    = 600;
    localparam int  DONE_FLOOR    = 5 * (16 + 64);
    localparam int  HOLD_FLOOR    = 16 + 64;
    localparam int  WAIT_LIMIT    = 2000;
    localparam int  SETTLE_CYCLES = 50;
    localparam int  RUN_LIMIT     = 60000;

    logic       refclk = 1'b0;
    logic       rst;
    logic       trim_en;
    logic [4:0] code_pin;
    logic [4:0] dac_code;
    logic       trim_done;
    logic [4:0] trim_code;
    logic [11:0] trim_count;
    logic [9:0] ph;
    logic       trim_clk;

    real refclk_ns = REFCLK_NS;
    always #(refclk_ns / 2.0) refclk = ~refclk;

    shard_trim dut (
        .refclk     (refclk),
        .rst        (rst),
        .trim_en    (trim_en),
        .trim_clk   (trim_clk),
        .code_pin   (code_pin),
        .dac_code   (dac_code),
        .trim_done  (trim_done),
        .trim_code  (trim_code),
        .trim_count (trim_count)
    );

    shard_model #(.PARAMS(`MODEL_PARAMS)) model (
        .code     (dac_code),
        .trim_en  (trim_en),
        .ph       (ph),
        .trim_clk (trim_clk)
    );

    // failed checks
    int    checks = 0;
    int    failures = 0;
    string failed [$];

    function automatic void check(input bit ok, input string what);
        checks = checks + 1;
        if (!ok) begin
            failures = failures + 1;
            failed.push_back(what);
            $display("FAIL %s: %s", CASE_NAME, what);
        end
    endfunction

    // settled ring frequency at each code, read from PH0
    real freq_hz [32];

    task automatic measure_codes();
        realtime start;
        trim_en = 1'b0;
        for (int c = 0; c < 32; c++) begin
            @(negedge refclk) code_pin = 5'(c);
            repeat (SETTLE_CYCLES) @(negedge refclk);
            check(dac_code == 5'(c),
                  $sformatf("DAC code %0d with TRIM_EN low and the code pins at %0d", dac_code, c));
            @(posedge ph[0]) start = $realtime;
            repeat (64) @(posedge ph[0]);
            freq_hz[c] = 64.0e9 / ($realtime - start);
        end
    endtask

    // expected outcome
    function automatic real expected_count(input int c, input real period_ns);
        return freq_hz[c] / 4.0 * 64.0 * period_ns * 1.0e-9;
    endfunction

    function automatic real distance(input int c, input real period_ns);
        real x;
        x = expected_count(c, period_ns);
        return (x > TARGET) ? x - TARGET : TARGET - x;
    endfunction

    function automatic int nearest_code(input real period_ns);
        int best;
        best = 0;
        for (int c = 1; c < 32; c++)
            if (distance(c, period_ns) < distance(best, period_ns)) best = c;
        return best;
    endfunction

    // Each count may read up to one below or above its real value, so two codes whose distances
    // from the target differ by two counts or less are both accepted.
    function automatic bit acceptable(input int c, input real period_ns);
        return distance(c, period_ns) - distance(nearest_code(period_ns), period_ns) <= 2.0;
    endfunction

    function automatic string refclk_label(input real period_ns);
        return $sformatf("REFCLK %.4f MHz", 1.0e3 / period_ns);
    endfunction

    task automatic print_table(input real period_ns);
        string mark;
        $display("%s  %s  nearest code %0d", CASE_NAME, refclk_label(period_ns),
                 nearest_code(period_ns));
        for (int c = 0; c < 32; c++) begin
            mark = acceptable(c, period_ns) ? "  accepted" : "";
            $display("  code %2d  %.6f GHz  count %8.3f%s", c, freq_hz[c] * 1.0e-9,
                     expected_count(c, period_ns), mark);
        end
    endtask

    // code pins at 0, settled, trim off
    task automatic park(input real period_ns);
        @(negedge refclk);
        trim_en   = 1'b0;
        code_pin  = 5'd0;
        refclk_ns = period_ns;
        repeat (SETTLE_CYCLES) @(negedge refclk);
    endtask

    // one search from TRIM_EN rising to its drop
    task automatic search(input string label, input real period_ns);
        int       cycles, trials, shortest;
        int       held;
        bit       started;
        logic [4:0] last, result;
        real      count_error;

        trim_en  = 1'b1;
        cycles   = 0;
        trials   = 0;
        shortest = WAIT_LIMIT;
        held     = 0;
        started  = 1'b0;
        last     = dac_code;

        // trials on the DAC, from the first one at 16
        while (cycles < WAIT_LIMIT) begin
            @(negedge refclk);
            cycles = cycles + 1;
            if (trim_done) break;
            if (!started && dac_code == 5'd16) begin
                started = 1'b1;
                held    = 0;
            end else if (started && dac_code != last) begin
                trials = trials + 1;
                if (held < shortest) shortest = held;
                held = 0;
            end
            if (started) held = held + 1;
            last = dac_code;
        end
        if (trim_done) begin
            trials = trials + 1;
            if (held < shortest) shortest = held;
        end

        check(started, $sformatf("%s: first trial code 16 never on the DAC", label));
        check(trim_done, $sformatf("%s: no TRIM_DONE within %0d REFCLK cycles", label, WAIT_LIMIT));
        if (trim_done) begin
            count_error = trim_count - expected_count(trim_code, period_ns);
            $display("%s %s: code %0d count %0d (expected %.3f) after %0d REFCLK cycles, %0d trials",
                     CASE_NAME, label, trim_code, trim_count, expected_count(trim_code, period_ns),
                     cycles, trials);
            check(cycles <= DONE_LIMIT,
                  $sformatf("%s: TRIM_DONE after %0d REFCLK cycles, limit %0d", label, cycles, DONE_LIMIT));
            check(cycles >= DONE_FLOOR,
                  $sformatf("%s: TRIM_DONE after %0d REFCLK cycles, fewer than five counts", label, cycles));
            check(trials >= 5 && trials <= 7,
                  $sformatf("%s: %0d trial codes on the DAC", label, trials));
            check(shortest >= HOLD_FLOOR,
                  $sformatf("%s: a trial code held %0d REFCLK cycles, less than the wait and the window",
                            label, shortest));
            check(acceptable(trim_code, period_ns),
                  $sformatf("%s: TRIM_CODE %0d, nearest code %0d (counts %.3f and %.3f)", label,
                            trim_code, nearest_code(period_ns), expected_count(trim_code, period_ns),
                            expected_count(nearest_code(period_ns), period_ns)));
            check(count_error <= 1.0 && count_error >= -1.0,
                  $sformatf("%s: TRIM_COUNT %0d at code %0d, expected %.3f", label, trim_count,
                            trim_code, expected_count(trim_code, period_ns)));
            check(dac_code == trim_code,
                  $sformatf("%s: DAC code %0d with TRIM_CODE %0d and TRIM_EN high", label, dac_code,
                            trim_code));

            // the result holds while TRIM_EN stays high
            result = trim_code;
            repeat (20) @(negedge refclk);
            check(trim_done && trim_code == result && dac_code == result,
                  $sformatf("%s: result moved after TRIM_DONE", label));
        end

        // back to the code pins
        trim_en = 1'b0;
        repeat (3) @(negedge refclk);
        check(!trim_done, $sformatf("%s: TRIM_DONE high three cycles after TRIM_EN fell", label));
        check(dac_code == code_pin,
              $sformatf("%s: DAC code %0d with TRIM_EN low and the code pins at %0d", label, dac_code,
                        code_pin));
    endtask

    // TRIM_EN dropped after a number of cycles, then a search from the start
    task automatic abort_and_restart(input int after_cycles, input real period_ns);
        string label;
        label = $sformatf("restart after a drop at cycle %0d", after_cycles);
        park(period_ns);
        trim_en = 1'b1;
        repeat (after_cycles) @(negedge refclk);
        check(!trim_done, $sformatf("%s: TRIM_DONE before the drop", label));
        trim_en = 1'b0;
        repeat (3) @(negedge refclk);
        check(!dut.gate, $sformatf("%s: counter gate open with TRIM_EN low", label));
        check(!trim_done, $sformatf("%s: TRIM_DONE high with TRIM_EN low", label));
        check(dac_code == code_pin, $sformatf("%s: DAC code %0d with TRIM_EN low", label, dac_code));
        search(label, period_ns);
    endtask

    // watchdog
    initial begin
        repeat (RUN_LIMIT) @(posedge refclk);
        $fatal(1, "shard_trim_tb: %s not finished in %0d REFCLK cycles", CASE_NAME, RUN_LIMIT);
    end

    real exact, fast, slow, wrong;

    initial begin
        exact = REFCLK_NS;
        fast  = REFCLK_NS / (1.0 + PPM);
        slow  = REFCLK_NS / (1.0 - PPM);
        wrong = 2.0 * REFCLK_NS;

        $display("%s: model parameters %s", CASE_NAME, `MODEL_PARAMS);
        trim_en  = 1'b0;
        code_pin = 5'd0;
        rst      = 1'bx;
        #1 rst   = 1'b1;
        repeat (4) @(negedge refclk);
        rst = 1'b0;
        repeat (4) @(negedge refclk);

        measure_codes();
        print_table(exact);

        park(exact);
        search("REFCLK 50.000 MHz", exact);
        park(fast);
        search("REFCLK +100 ppm", fast);
        park(slow);
        search("REFCLK -100 ppm", slow);

        // a wrong reference
        print_table(wrong);
        park(wrong);
        search("REFCLK 25 MHz", wrong);
        if (nearest_code(wrong) != 0 && nearest_code(wrong) != 31)
            $display("note %s: at 25 MHz the nearest code is %0d, inside the range", CASE_NAME,
                     nearest_code(wrong));

        abort_and_restart(200, exact);
        abort_and_restart(390, exact);

        $display("%s: %0d checks, %0d failed", CASE_NAME, checks, failures);
        foreach (failed[i]) $display("  failed: %s", failed[i]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

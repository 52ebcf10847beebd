// Reset test of shard_trim: unknown output bits after reset, with every input defined
`timescale 1ns / 1ps

module shard_trim_reset_tb;

    localparam int CASES       = 4;
    localparam int OUT_BITS    = 5 + 1 + 5 + 12;
    localparam int RESET_HOLD  = 4;
    localparam int FIRST_RUN   = 300;
    localparam int SECOND_RUN  = 900;

    logic refclk = 1'b0;
    logic ring_clk = 1'b0;
    logic rst;

    always #10 refclk = ~refclk;

    // prescaled ring near 2 GHz / 4, unrelated to REFCLK
    always #1.013 ring_clk = ~ring_clk;

    // case n: TRIM_EN = n[0], trim_clk running when n[1]
    wire [OUT_BITS-1:0] outputs [CASES];
    wire [CASES-1:0]    done;

    genvar n;
    for (n = 0; n < CASES; n++) begin : cases
        logic [4:0]  dac_code;
        logic        trim_done;
        logic [4:0]  trim_code;
        logic [11:0] trim_count;

        shard_trim dut (
            .refclk     (refclk),
            .rst        (rst),
            .trim_en    (n % 2 == 1),
            .trim_clk   (n / 2 == 1 ? ring_clk : 1'b0),
            .code_pin   (5'd21),
            .dac_code   (dac_code),
            .trim_done  (trim_done),
            .trim_code  (trim_code),
            .trim_count (trim_count)
        );

        assign outputs[n] = {dac_code, trim_done, trim_code, trim_count};
        assign done[n]    = trim_done;
    end

    function automatic string case_name(input int k);
        return $sformatf("TRIM_EN %s, trim_clk %s", k % 2 ? "high" : "low",
                         k / 2 ? "running" : "stopped");
    endfunction

    function automatic string bit_name(input int b);
        if (b >= 18) return $sformatf("dac_code[%0d]", b - 18);
        if (b == 17) return "trim_done";
        if (b >= 12) return $sformatf("trim_code[%0d]", b - 12);
        return $sformatf("trim_count[%0d]", b);
    endfunction

    // unknown bits seen in each case
    logic [OUT_BITS-1:0] seen_x [CASES];
    int samples = 0;

    task automatic sample();
        logic [OUT_BITS-1:0] value;
        for (int k = 0; k < CASES; k++) begin
            value = outputs[k];
            for (int b = 0; b < OUT_BITS; b++)
                if ($isunknown(value[b])) seen_x[k][b] = 1'b1;
        end
        samples = samples + 1;
    endtask

    task automatic run(input int cycles);
        repeat (cycles) begin
            @(negedge refclk);
            sample();
        end
    endtask

    int reset_x;
    bit searched;

    initial begin
        for (int k = 0; k < CASES; k++) seen_x[k] = '0;

        // power-up, then reset with REFCLK running
        rst = 1'bx;
        #5 rst = 1'b1;
        #1 sample();
        run(RESET_HOLD);
        rst = 1'b0;
        run(FIRST_RUN);

        // reset again in the middle of a search, off the REFCLK edges
        #3.7 rst = 1'b1;
        #1 sample();
        run(RESET_HOLD);
        rst = 1'b0;
        run(SECOND_RUN);

        // both enabled cases must have finished a search, or the test judged too little
        searched = done[1] && done[3];
        if (!searched)
            $fatal(1, "shard_trim_reset_tb: no TRIM_DONE within %0d cycles with TRIM_EN high",
                   SECOND_RUN);
        if (samples != 2 * (1 + RESET_HOLD) + FIRST_RUN + SECOND_RUN)
            $fatal(1, "shard_trim_reset_tb: %0d samples", samples);

        reset_x = 0;
        for (int k = 0; k < CASES; k++)
            for (int b = 0; b < OUT_BITS; b++)
                if (seen_x[k][b]) begin
                    reset_x = reset_x + 1;
                    $display("unknown after reset: %s with %s", bit_name(b), case_name(k));
                end
        $display("%0d cases, %0d output bits each, %0d samples", CASES, OUT_BITS, samples);
        $display("reset_x = %0d", reset_x);
        $finish;
    end

endmodule

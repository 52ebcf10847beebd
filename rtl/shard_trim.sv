// shard_trim: trim logic of the SHARD macro.
// On TRIM_EN it runs a 5-bit successive approximation on the DAC code. For each trial code it waits
// for the regulated rail to settle, counts the prescaled ring clock over a window of REFCLK cycles,
// and keeps the bit when the count is at or below the target. A last step keeps whichever of the
// final code and the next one counts nearer the target, then raises TRIM_DONE.
`timescale 1ns / 1ps

module shard_trim #(
    parameter int WAIT_CYCLES   = 16,    // REFCLK cycles after a code step before the window opens
    parameter int WINDOW_CYCLES = 64,    // REFCLK cycles the window is open
    parameter int READ_CYCLES   = 4,     // REFCLK cycles for the gate's fall to reach the counter
    parameter int COUNT_BITS    = 12,
    // 2.000 GHz / 4 (prescaler) x 64 cycles / 50.000 MHz
    parameter int TARGET        = 640
) (
    input  logic                  refclk,
    input  logic                  rst,        // macro reset, high = reset
    input  logic                  trim_en,
    input  logic                  trim_clk,   // ring clock / 4 from the level shifter
    input  logic [4:0]            code_pin,
    output logic [4:0]            dac_code,
    output logic                  trim_done,
    output logic [4:0]            trim_code,
    output logic [COUNT_BITS-1:0] trim_count
);

    typedef enum logic [2:0] {IDLE, SETTLE, COUNT, READ, DONE} state_t;

    localparam int TIMER_BITS = 8;
    localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

    // reset release and enable, REFCLK domain
    logic rst_meta, rst_ref;
    logic en_meta, en_ref;

    always_ff @(posedge refclk or posedge rst) begin
        if (rst) begin
            rst_meta <= 1'b1;
            rst_ref  <= 1'b1;
        end else begin
            rst_meta <= 1'b0;
            rst_ref  <= rst_meta;
        end
    end

    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) begin
            en_meta <= 1'b0;
            en_ref  <= 1'b0;
        end else begin
            en_meta <= trim_en;
            en_ref  <= en_meta;
        end
    end

    // counter, prescaled ring clock domain
    // The gate crosses through two flip-flops, and the count is read only after the gate has been
    // low for READ_CYCLES, so the REFCLK side never samples a moving count.
    logic                  gate;
    logic                  gate_meta, gate_sync, gate_last;
    logic [COUNT_BITS-1:0] count;
    logic                  count_full;

    // The limit is a flag registered one count early: a 12-bit compare in series with the
    // increment missed setup at the slow corner.
    always_ff @(posedge trim_clk or posedge rst) begin
        if (rst) begin
            gate_meta  <= 1'b0;
            gate_sync  <= 1'b0;
            gate_last  <= 1'b0;
            count      <= '0;
            count_full <= 1'b0;
        end else begin
            gate_meta <= gate;
            gate_sync <= gate_meta;
            gate_last <= gate_sync;
            if (gate_sync && !gate_last) begin
                count      <= COUNT_BITS'(1);
                count_full <= 1'b0;
            end else if (gate_sync && !count_full) begin
                count      <= count + 1'b1;
                count_full <= (count == COUNT_MAX - 1'b1);
            end
        end
    end

    // search, REFCLK domain
    state_t                state;
    logic [TIMER_BITS-1:0] timer;
    logic [4:0]            code;        // bits kept so far
    logic [4:0]            bit_mask;    // bit under trial, 0 once the five bits are done
    logic [4:0]            trial;       // code on the DAC
    logic                  low_valid, high_valid;
    logic [4:0]            high_code;
    logic [COUNT_BITS-1:0] count_low;   // count at code
    logic [COUNT_BITS-1:0] count_high;  // count at high_code

    logic [COUNT_BITS:0]   err_low, err_high;
    logic                  next_nearer;

    always_comb begin
        err_low  = (count_low  > TARGET) ? count_low  - TARGET : TARGET - count_low;
        err_high = (count_high > TARGET) ? count_high - TARGET : TARGET - count_high;
        next_nearer = err_high < err_low;
    end

    // the count just read, against the target
    logic [4:0]            code_next, mask_next, high_code_next;
    logic                  low_next, high_next;
    logic [COUNT_BITS-1:0] low_count_next, high_count_next;

    always_comb begin
        code_next       = code;
        mask_next       = bit_mask;
        low_next        = low_valid;
        high_next       = high_valid;
        high_code_next  = high_code;
        low_count_next  = count_low;
        high_count_next = count_high;

        if (bit_mask == '0 && trial == code) begin
            // the code itself, measured after the search
            low_next       = 1'b1;
            low_count_next = count;
        end else if (bit_mask == '0) begin
            // the next code, measured after the search
            high_next       = 1'b1;
            high_code_next  = trial;
            high_count_next = count;
        end else if (count <= TARGET) begin
            code_next      = trial;
            low_next       = 1'b1;
            low_count_next = count;
            mask_next      = bit_mask >> 1;
        end else begin
            high_next       = 1'b1;
            high_code_next  = trial;
            high_count_next = count;
            mask_next       = bit_mask >> 1;
        end
    end

    always_ff @(posedge refclk or posedge rst_ref) begin
        if (rst_ref) begin
            state      <= IDLE;
            timer      <= '0;
            gate       <= 1'b0;
            code       <= '0;
            bit_mask   <= '0;
            trial      <= '0;
            low_valid  <= 1'b0;
            high_valid <= 1'b0;
            high_code  <= '0;
            count_low  <= '0;
            count_high <= '0;
            trim_done  <= 1'b0;
            trim_code  <= '0;
            trim_count <= '0;
        end else if (!en_ref) begin
            state     <= IDLE;
            gate      <= 1'b0;
            trim_done <= 1'b0;
        end else begin
            case (state)
                IDLE: begin
                    code       <= '0;
                    bit_mask   <= 5'b10000;
                    trial      <= 5'b10000;
                    low_valid  <= 1'b0;
                    high_valid <= 1'b0;
                    timer      <= '0;
                    state      <= SETTLE;
                end

                // the rail settles at the trial code
                SETTLE: begin
                    if (timer == TIMER_BITS'(WAIT_CYCLES - 1)) begin
                        timer <= '0;
                        gate  <= 1'b1;
                        state <= COUNT;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                COUNT: begin
                    if (timer == TIMER_BITS'(WINDOW_CYCLES - 1)) begin
                        timer <= '0;
                        gate  <= 1'b0;
                        state <= READ;
                    end else begin
                        timer <= timer + 1'b1;
                    end
                end

                // judge the count, then pick the next trial or finish
                READ: begin
                    if (timer != TIMER_BITS'(READ_CYCLES - 1)) begin
                        timer <= timer + 1'b1;
                    end else begin
                        timer      <= '0;
                        code       <= code_next;
                        bit_mask   <= mask_next;
                        low_valid  <= low_next;
                        high_valid <= high_next;
                        high_code  <= high_code_next;
                        count_low  <= low_count_next;
                        count_high <= high_count_next;

                        if (mask_next != '0) begin
                            trial <= code_next | mask_next;
                            state <= SETTLE;
                        end else if (!low_next) begin
                            trial <= code_next;
                            state <= SETTLE;
                        end else if (code_next != 5'd31 &&
                                     !(high_next && high_code_next == code_next + 5'd1)) begin
                            trial <= code_next + 5'd1;
                            state <= SETTLE;
                        end else begin
                            state <= DONE;
                        end
                    end
                end

                // nearest code
                DONE: begin
                    if (!trim_done) begin
                        if (code != 5'd31 && next_nearer) begin
                            trim_code  <= code + 5'd1;
                            trim_count <= count_high;
                            trial      <= code + 5'd1;
                        end else begin
                            trim_code  <= code;
                            trim_count <= count_low;
                            trial      <= code;
                        end
                        trim_done <= 1'b1;
                    end
                end

                default: state <= IDLE;
            endcase
        end
    end

    // code into shard_dac: the search's code in trim mode, otherwise the CODE pins
    assign dac_code = en_ref ? trial : code_pin;

endmodule

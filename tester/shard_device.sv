// shard_device: the SHARD macro as the tester sees it in simulation, the trim logic on the
// real-number model, run one tester command a line from standard input:
//   refclk HZ | drive PIN VALUE | wait CYCLES | match PIN VALUE CYCLES | strobe PIN
//   | count PIN NS | quit
// Each command answers one line on standard output. Waits are counted in REFCLK cycles, while
// `count` is the tester's frequency counter and gates on its own timebase, in ns.
`timescale 1ns / 1fs

module shard_device;

    localparam int STDIN  = 32'h8000_0000;
    localparam int STDOUT = 32'h8000_0001;

    string params;

    // pins
    logic        refclk = 1'b0;
    logic        rst = 1'b1;
    logic        trim_en = 1'b0;
    logic [4:0]  code_pin = 5'd0;
    logic        trim_done;
    logic [4:0]  trim_code;
    logic [11:0] trim_count;

    // macro
    logic [4:0]  dac_code;
    logic [9:0]  ph;
    logic        trim_clk;
    real         refclk_half_ns = 10.0;

    shard_trim trim (
        .refclk, .rst, .trim_en, .trim_clk, .code_pin,
        .dac_code, .trim_done, .trim_code, .trim_count
    );

    shard_model #(.PARAMS(`SHARD_MODEL_PARAMS)) model (
        .code(dac_code), .trim_en, .ph, .trim_clk
    );

    always #(refclk_half_ns) refclk = ~refclk;

    // edge counter for `count`
    int edges;
    logic counting = 1'b0;
    logic [10:0] probe;
    assign probe = {trim_clk, ph};
    int probe_index;

    always @(posedge probe[probe_index]) if (counting) edges = edges + 1;

    function automatic int pin_index(string name);
        if (name == "trim_clk") return 10;
        for (int k = 0; k < 10; k++) if (name == $sformatf("ph%0d", k)) return k;
        return -1;
    endfunction

    // an output's value, -1 while any bit is unknown, -2 for no such output
    function automatic longint pin_value(string name);
        logic [11:0] value;
        if (name == "trim_done")       value = {11'd0, trim_done};
        else if (name == "trim_code")  value = {7'd0, trim_code};
        else if (name == "trim_count") value = trim_count;
        else if (name == "dac_code")   value = {7'd0, dac_code};
        else return -2;
        if ($isunknown(value)) return -1;
        return value;
    endfunction

    task automatic answer(string text);
        $fdisplay(STDOUT, "%s", text);
        $fflush(STDOUT);
    endtask

    task automatic refuse(string text);
        answer({"error ", text});
        $finish;
    endtask

    initial begin
        string line, command, pin;
        longint value, cycles, want, gate_ns;
        real hz;
        int status, n;

        forever begin
            status = $fgets(line, STDIN);
            if (status == 0) refuse("end of input without quit");
            status = $sscanf(line, "%s", command);
            if (status != 1) refuse({"empty command: ", line});

            if (command == "refclk") begin
                status = $sscanf(line, "%s %f", command, hz);
                if (status != 2 || hz <= 0.0) refuse({"refclk: ", line});
                refclk_half_ns = 0.5e9 / hz;
                answer("ok");
            end else if (command == "drive") begin
                status = $sscanf(line, "%s %s %d", command, pin, value);
                if (status != 3) refuse({"drive: ", line});
                if (pin == "rst")          rst = value[0];
                else if (pin == "trim_en") trim_en = value[0];
                else if (pin == "code")    code_pin = value[4:0];
                else refuse({"drive: no input ", pin});
                answer("ok");
            end else if (command == "wait") begin
                status = $sscanf(line, "%s %d", command, cycles);
                if (status != 2) refuse({"wait: ", line});
                repeat (cycles) @(posedge refclk);
                answer("ok");
            end else if (command == "match") begin
                status = $sscanf(line, "%s %s %d %d", command, pin, want, cycles);
                if (status != 4) refuse({"match: ", line});
                n = 0;
                value = pin_value(pin);
                if (value == -2) refuse({"match: no output ", pin});
                while (value != want && n < cycles) begin
                    @(posedge refclk);
                    n = n + 1;
                    value = pin_value(pin);
                end
                if (value == want) answer($sformatf("match %0d", n));
                else answer("nomatch");
            end else if (command == "strobe") begin
                status = $sscanf(line, "%s %s", command, pin);
                if (status != 2) refuse({"strobe: ", line});
                value = pin_value(pin);
                if (value == -2) refuse({"strobe: no output ", pin});
                if (value == -1) answer($sformatf("%s x", pin));
                else answer($sformatf("%s %0d", pin, value));

            // rising edges of a PH pin or of trim_clk over a gate of the tester's own timebase
            end else if (command == "count") begin
                status = $sscanf(line, "%s %s %d", command, pin, gate_ns);
                if (status != 3 || pin_index(pin) < 0 || gate_ns <= 0) refuse({"count: ", line});
                probe_index = pin_index(pin);
                edges = 0;
                counting = 1'b1;
                #(gate_ns);
                counting = 1'b0;
                answer($sformatf("count %0d", edges));
            end else if (command == "quit") begin
                answer("ok");
                $finish;
            end else begin
                refuse({"unknown command: ", command});
            end
        end
    end

endmodule

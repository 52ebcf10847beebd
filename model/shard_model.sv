// shard_model: real-number model of the SHARD macro, its ten phases and its prescaled clock.
// The rail follows the DAC code through the regulator as a first-order step,
//     dVRING/dt = (VRING_set(code, VDD) - VRING) / tau,   VRING_set = vring[code] + line x (VDD - vdd0),
// the ring runs at f(VRING), interpolated in a table of extracted-core runs, and PHk rises at
// 36k degrees plus its own offset. trim_clk is the ring clock divided by 4, held low with trim off.
// Every number comes from a parameter file written by the trim bench's block runs at one corner.
`timescale 1ns / 1fs

module shard_model #(
    parameter string PARAMS = "shard_model.params"
) (
    input  logic [4:0] code,
    input  logic       trim_en,
    output logic [9:0] ph,
    output logic       trim_clk
);

    localparam int MAX_POINTS = 16;

    // parameters of the corner
    real vdd0;                      // supply of the block runs (V)
    real vdd;                       // supply now (V); a bench may move it
    real line;                      // dVRING/dVDD
    real tau_ns;                    // rail's time constant after a code step
    real vring_at [32];             // settled rail at each code, running ring as the load (V)
    real ring_v [MAX_POINTS];       // rails of the ring runs (V), rising
    real ring_f [MAX_POINTS];       // ring frequency there (Hz)
    int  ring_points;
    real offset_deg [10];           // tap k's phase less 36k degrees

    // state
    real vring;                     // rail now (V)
    real freq;                      // ring frequency now (Hz)

    // the parameter file: lines of "name value..." and comments starting with #
    task automatic read_params();
        int fd, status, index;
        string key, line_text;
        real value;
        fd = $fopen(PARAMS, "r");
        if (fd == 0) $fatal(1, "shard_model: cannot open %s", PARAMS);
        ring_points = 0;
        while (!$feof(fd)) begin
            status = $fgets(line_text, fd);
            if (status == 0) break;
            status = $sscanf(line_text, "%s", key);
            if (status != 1 || key.substr(0, 0) == "#") continue;
            if (key == "vdd") begin
                status = $sscanf(line_text, "%s %f", key, vdd0);
            end else if (key == "line") begin
                status = $sscanf(line_text, "%s %f", key, line);
            end else if (key == "tau_ns") begin
                status = $sscanf(line_text, "%s %f", key, tau_ns);
            end else if (key == "vring") begin
                status = $sscanf(line_text, "%s %d %f", key, index, value);
                vring_at[index] = value;
            end else if (key == "ring") begin
                status = $sscanf(line_text, "%s %f %f", key, ring_v[ring_points],
                                 ring_f[ring_points]);
                ring_points = ring_points + 1;
            end else if (key == "offset") begin
                status = $sscanf(line_text, "%s %d %f", key, index, value);
                offset_deg[index] = value;
            end else begin
                $fatal(1, "shard_model: unknown parameter %s in %s", key, PARAMS);
            end
            if (status < 2) $fatal(1, "shard_model: cannot read '%s'", line_text);
        end
        $fclose(fd);
        if (ring_points < 2) $fatal(1, "shard_model: %s has %0d ring points", PARAMS, ring_points);
    endtask

    // f(VRING), linear between the ring runs and beyond the end pairs
    function automatic real ring_frequency(real v);
        int i;
        i = 0;
        while (i < ring_points - 2 && v > ring_v[i + 1]) i = i + 1;
        return ring_f[i] + (ring_f[i + 1] - ring_f[i]) * (v - ring_v[i]) / (ring_v[i + 1] - ring_v[i]);
    endfunction

    function automatic real vring_set(logic [4:0] c);
        return vring_at[c] + line * (vdd - vdd0);
    endfunction

    // The model steps a tenth of a ring period at a time (one tap spacing): the rail moves by
    // its exponential over the step, and the step's frequency is taken at the step's middle.
    real step_ns, mid, lead_deg;
    int  tap;
    int  cycle_count;

    initial begin
        read_params();
        ph       = 10'b0000011111;
        trim_clk = 1'b0;

        // the code pins are unknown until the logic leaves reset
        wait (!$isunknown(code));
        vdd      = vdd0;
        vring    = vring_set(code);
        freq     = ring_frequency(vring);
        lead_deg = 0.0;
        for (int k = 0; k < 10; k++)
            if (-offset_deg[k] > lead_deg) lead_deg = -offset_deg[k];
        tap = 0;
        cycle_count = 0;
        forever begin
            if ($isunknown(code)) $fatal(1, "shard_model: unknown code at %t", $realtime);
            step_ns = 0.1e9 / freq;
            mid     = vring_set(code) + (vring - vring_set(code)) * $exp(-0.5 * step_ns / tau_ns);
            freq    = ring_frequency(mid);
            step_ns = 0.1e9 / freq;
            #(step_ns);
            vring = vring_set(code) + (vring - vring_set(code)) * $exp(-step_ns / tau_ns);

            // tap k rises and tap k + 5 falls, each at its own offset
            ph[tap]            <= #((offset_deg[tap] + lead_deg) / 360.0 * 1e9 / freq) 1'b1;
            ph[(tap + 5) % 10] <= #((offset_deg[(tap + 5) % 10] + lead_deg) / 360.0 * 1e9 / freq) 1'b0;

            // the prescaler toggles on every second rise of PH0
            if (tap == 0) begin
                if (!trim_en)
                    trim_clk <= 1'b0;
                else if (cycle_count[0])
                    trim_clk <= ~trim_clk;
                cycle_count = cycle_count + 1;
            end
            tap = (tap + 1) % 10;
        end
    end

endmodule

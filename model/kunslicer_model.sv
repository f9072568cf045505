// Real-number model of the kunslicer slicer, for link simulations. Each rising clock edge
// compares the input plus a Gaussian noise sample with the trip point of the present trim code,
// and q follows after a delay that grows with the log of the inverse overdrive. The SR latch
// passes the decision on sr_ps after the latch has made it; if the latch has not decided when
// the clock falls, the decision is lost and q holds, as the SR latch does.

`timescale 1ns / 1fs

module kunslicer_model (
    input  real        vin,
    input  logic       clk,
    input  logic [5:0] trim,
    input  logic       search,
    output logic       q,
    output logic       qb
);

    // Parameter set of one corner, read at time zero from +kunslicer_params=FILE
    real offset_mv;
    real weight_mv[6];
    real half_mv;
    real t0_ps;
    real tau_ps;
    real v1_mv;
    real sr_ps;
    real noise_mv_rms;
    string corner;

    // A bench adds its own mismatch draw here, and may turn the noise off.
    real mismatch_mv = 0.0;
    bit  noise_on = 1'b1;
    int unsigned seed = 1;

    // Trip point: offset, each bit's own weight, and the half unit, which sits on outn while
    // search is high and on outp after it
    function automatic real trip_mv(input logic [5:0] code, input logic search_level);
        real trip;
        trip = offset_mv + mismatch_mv + (search_level ? -half_mv : half_mv);
        for (int bit_index = 0; bit_index < 6; bit_index++)
            trip += code[bit_index] ? weight_mv[bit_index] : -weight_mv[bit_index];
        return trip;
    endfunction

    // Clock to q: t0 + tau ln(V1 / |overdrive|), and t0 from V1 up
    function automatic real delay_ps(input real overdrive_mv);
        real magnitude;
        magnitude = overdrive_mv < 0.0 ? -overdrive_mv : overdrive_mv;
        if (magnitude >= v1_mv)
            return t0_ps;
        if (magnitude < 1e-9)
            magnitude = 1e-9;
        return t0_ps + tau_ps * $ln(v1_mv / magnitude);
    endfunction

    // Noise: xorshift32 and Box-Muller, so that a seed gives the same samples in every simulator
    function automatic real uniform();
        seed ^= seed << 13;
        seed ^= seed >> 17;
        seed ^= seed << 5;
        return (real'(seed) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        real radius;
        real angle;
        radius = $sqrt(-2.0 * $ln(uniform()));
        angle = 6.283185307179586 * uniform();
        return radius * $cos(angle);
    endfunction

    // A parameter that the file did not set keeps this value.
    localparam real UNSET = -1e30;

    function automatic bit unset(input real value);
        return value == UNSET;
    endfunction

    // Parameter file: one "name value" pair a line, # starts a comment
    task automatic read_parameters();
        string path;
        string line;
        string name;
        real value;
        int file;
        int found;

        if (!$value$plusargs("kunslicer_params=%s", path))
            $fatal(1, "kunslicer_model: no +kunslicer_params=FILE");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "kunslicer_model: cannot open %s", path);
        found = 0;
        corner = "";
        offset_mv = UNSET;
        half_mv = UNSET;
        t0_ps = UNSET;
        tau_ps = UNSET;
        v1_mv = UNSET;
        sr_ps = UNSET;
        noise_mv_rms = UNSET;
        foreach (weight_mv[bit_index])
            weight_mv[bit_index] = UNSET;
        while ($fgets(line, file) > 0) begin
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if (line.substr(0, 6) == "corner ") begin
                void'($sscanf(line, "corner %s", corner));
                continue;
            end
            if ($sscanf(line, "%s %f", name, value) != 2)
                $fatal(1, "kunslicer_model: %s: unreadable line: %s", path, line);
            found++;
            if (name == "offset_mv") offset_mv = value;
            else if (name == "weight0_mv") weight_mv[0] = value;
            else if (name == "weight1_mv") weight_mv[1] = value;
            else if (name == "weight2_mv") weight_mv[2] = value;
            else if (name == "weight3_mv") weight_mv[3] = value;
            else if (name == "weight4_mv") weight_mv[4] = value;
            else if (name == "weight5_mv") weight_mv[5] = value;
            else if (name == "half_mv") half_mv = value;
            else if (name == "t0_ps") t0_ps = value;
            else if (name == "tau_ps") tau_ps = value;
            else if (name == "v1_mv") v1_mv = value;
            else if (name == "sr_ps") sr_ps = value;
            else if (name == "noise_mv_rms") noise_mv_rms = value;
            else $fatal(1, "kunslicer_model: %s: unknown parameter %s", path, name);
        end
        $fclose(file);
        if (found != 13 || unset(offset_mv) || unset(half_mv) || unset(t0_ps) || unset(tau_ps)
            || unset(v1_mv) || unset(sr_ps) || unset(noise_mv_rms) || unset(weight_mv[0])
            || unset(weight_mv[1]) || unset(weight_mv[2]) || unset(weight_mv[3])
            || unset(weight_mv[4]) || unset(weight_mv[5]))
            $fatal(1, "kunslicer_model: %s must give each of the 13 parameters once", path);
        if (tau_ps <= 0.0 || t0_ps <= 0.0 || v1_mv <= 0.0 || sr_ps < 0.0 || sr_ps >= t0_ps
            || noise_mv_rms < 0.0)
            $fatal(1, "kunslicer_model: %s: a parameter is out of its range", path);
    endtask

    initial begin
        int unsigned start_seed;
        read_parameters();
        if ($value$plusargs("kunslicer_seed=%d", start_seed))
            seed = start_seed;
        if (seed == 0)
            seed = 1;
        q = 1'b0;
        qb = 1'b1;
    end

    // Decision
    realtime last_fall = 0.0;
    real     last_overdrive_mv;
    real     last_delay_ps;

    always @(negedge clk)
        last_fall = $realtime;

    // q moves only if the latch decided before the clock fell
    task automatic resolve(input realtime edge_time, input real wait_ps, input logic decision);
        #((wait_ps - sr_ps) * 1e-3);
        if (last_fall > edge_time)
            return;
        #(sr_ps * 1e-3);
        q = decision;
        qb = !decision;
    endtask

    always @(posedge clk) begin
        last_overdrive_mv = vin * 1e3 + (noise_on ? noise_mv_rms * gaussian() : 0.0)
                            - trip_mv(trim, search);
        last_delay_ps = delay_ps(last_overdrive_mv);
        fork
            resolve($realtime, last_delay_ps, last_overdrive_mv > 0.0);
        join_none
    end

endmodule

// Self-checking bench of kunslicer_cal around the slicer model, one corner's parameter set a run

`timescale 1ns / 1fs

module kunslicer_cal_bench;

    localparam real PERIOD_NS = 4.0;
    localparam int WAIT_CYCLES = 8;
    localparam int SLOT_CYCLES = 8;
    localparam int DONE_CYCLE = 56;
    localparam int VOTES_PER_BIT = 5;
    localparam int HOLD_CYCLES = 32;
    localparam int REASONS_SHOWN = 4;

    // A 5-vote majority errs with a chance below 3e-8 when the trip point lies 3 sigma of
    // one comparison from zero, so such a bit must come out as without noise.
    localparam real CLEAR_SIGMAS = 3.0;

    // With a marginal decision the code may move one step off the noise-free result. Two steps
    // need a wrong majority at a trip point a whole step from zero, about 1e-4 of the searches
    // at 0.6 mV rms and a 1 mV step.
    localparam int MARGINAL_CODES = 1;

    // Offsets a corner: across the range, just inside and just past each end, far past each end
    localparam int INSIDE_CASES = 16;
    localparam int EDGE_CASES = 2;
    localparam int FAR_CASES = 1;
    localparam int CASES = INSIDE_CASES + 4 * EDGE_CASES + 2 * FAR_CASES;
    localparam int unsigned DRAW_SEED = 32'd48271;

    // Slicer, receiver flip-flop and logic, clk and clk_cal from one 250 MHz source
    real        vin = 0.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       flop = 1'b0;
    logic       scramble = 1'b0;
    logic       scramble_bit = 1'b0;
    logic       decision;
    logic [5:0] trim;
    logic       squelch;
    logic       done;
    logic       q;
    logic       qb;

    kunslicer_model slicer (
        .vin    (vin),
        .clk    (clk),
        .trim   (trim),
        .search (squelch),
        .q      (q),
        .qb     (qb)
    );

    kunslicer_cal cal (
        .clk_cal  (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .trim     (trim),
        .squelch  (squelch),
        .done     (done)
    );

    assign decision = scramble ? scramble_bit : flop;

    always #(PERIOD_NS / 2) clk = !clk;

    // Case bookkeeping
    string case_name;
    int    case_errors;
    bit    auditing = 1'b0;
    int    slot_votes;
    int    slot_ones;

    task automatic fail(input string reason);
        if (case_errors < REASONS_SHOWN)
            $display("    %s at %0.1f ns: %s", case_name, $realtime, reason);
        case_errors++;
    endtask

    // Code behind each decision
    // The SR latch takes a comparison only if the latch resolved it before clk fell, and the
    // flip-flop passes it to the logic one edge later. A lost comparison leaves the older code.
    logic [5:0] compared_code = '0;
    logic       compared_search = 1'b0;
    logic [5:0] held_code = '0;
    logic       held_search = 1'b0;
    logic       held_valid = 1'b0;
    logic [5:0] flop_code = '0;
    logic       flop_search = 1'b0;
    logic       flop_valid = 1'b0;

    always @(negedge clk)
        if (slicer.last_delay_ps - slicer.sr_ps < PERIOD_NS * 500.0) begin
            held_code = compared_code;
            held_search = compared_search;
            held_valid = 1'b1;
        end

    // Vote audit, on the values from before the edge
    always @(posedge clk) begin
        if (auditing && cal.counting) begin
            if (done)
                fail("a decision was counted after done");
            else if (!flop_valid || flop_code !== trim || flop_search !== 1'b1)
                fail($sformatf("stale vote: code %0d counted a decision made with code %0d, search %b",
                               trim, flop_code, flop_search));
            slot_votes++;
            if (decision === 1'b1)
                slot_ones++;
            else if (decision !== 1'b0)
                fail("a counted decision is unknown");
        end

        flop <= q;
        flop_code <= held_code;
        flop_search <= held_search;
        flop_valid <= held_valid;
        compared_code = trim;
        compared_search = squelch;
    end

    // Model side
    real sigma_mv;
    real step_mv;
    real dnl_mv;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    function automatic real search_trip(input int code);
        return slicer.trip_mv(6'(code), 1'b1);
    endfunction

    // Noise-free search, and whether any of its decisions came within CLEAR_SIGMAS of zero
    task automatic model_search(output logic [5:0] code, output bit marginal);
        real trip;

        code = '0;
        marginal = 1'b0;
        for (int bit_index = 5; bit_index >= 0; bit_index--) begin
            trip = search_trip(code | (6'd1 << bit_index));
            if (magnitude(trip) <= CLEAR_SIGMAS * sigma_mv)
                marginal = 1'b1;
            if (trip < 0.0)
                code |= 6'd1 << bit_index;
        end
    endtask

    // Offset draws: xorshift32, fixed seed, the same fractions at every corner
    int unsigned draw_state = DRAW_SEED;

    function automatic real uniform(input real low, input real high);
        draw_state ^= draw_state << 13;
        draw_state ^= draw_state >> 17;
        draw_state ^= draw_state << 5;
        return low + (high - low) * (real'(draw_state) + 0.5) / 4294967296.0;
    endfunction

    // Cases that fail and are believed right to fail
    function automatic string listed_miss(input string name);
        case (name)
            default: return "";
        endcase
    endfunction

    task automatic expect_outputs(input string when, input logic [5:0] code,
                                  input logic squelch_level, input logic done_level);
        if (trim !== code || squelch !== squelch_level || done !== done_level)
            fail($sformatf("%s: trim %b squelch %b done %b, expected %b %b %b",
                           when, trim, squelch, done, code, squelch_level, done_level));
    endtask

    // One calibration from reset with a total offset, then the hold with decision scrambled
    task automatic run_case(input string name, input real offset_mv, input bit quiet,
                            output bit passed, output bit listed);
        logic [5:0] expected;
        logic [5:0] prefix;
        logic [5:0] final_code;
        logic [5:0] tested;
        bit         marginal;
        bit         in_range;
        bit         kept;
        int         bit_index;
        int         slot;
        int         distance;
        real        trip;
        real        residual_mv;
        real        bound_mv;
        string      verdict;
        string      reason;
        string      note;
        string      limit;

        case_name = name;
        case_errors = 0;
        slicer.mismatch_mv = offset_mv - slicer.offset_mv;
        slicer.noise_on = !quiet;
        sigma_mv = quiet ? 0.0 : slicer.noise_mv_rms;
        model_search(expected, marginal);
        in_range = search_trip(0) < 0.0 && search_trip(63) > 0.0;

        // Reset between edges
        @(negedge clk);
        #1.1 rst_n = 1'b0;
        #0.1 expect_outputs("reset asserted", '0, 1'b1, 1'b0);
        repeat (3) @(negedge clk);
        expect_outputs("in reset", '0, 1'b1, 1'b0);

        slot_votes = 0;
        slot_ones = 0;
        auditing = 1'b1;
        prefix = '0;
        rst_n = 1'b1;

        // Search, checked after each edge
        for (int cycle = 1; cycle <= DONE_CYCLE; cycle++) begin
            @(negedge clk);
            if (done !== (cycle >= DONE_CYCLE ? 1'b1 : 1'b0) || squelch !== !done)
                fail($sformatf("cycle %0d after release: done %b squelch %b", cycle, done, squelch));

            // a bit's slot ends as the next code is written
            if (cycle >= WAIT_CYCLES + SLOT_CYCLES && cycle % SLOT_CYCLES == 0) begin
                slot = cycle / SLOT_CYCLES - 2;
                bit_index = 5 - slot;
                tested = prefix | (6'd1 << bit_index);
                kept = trim[bit_index];
                if (slot_votes != VOTES_PER_BIT)
                    fail($sformatf("bit %0d took %0d votes", bit_index, slot_votes));
                if (kept !== (slot_ones >= 3))
                    fail($sformatf("bit %0d kept %b with %0d of %0d votes at 1",
                                   bit_index, kept, slot_ones, slot_votes));
                trip = search_trip(tested);
                if (magnitude(trip) > CLEAR_SIGMAS * sigma_mv && kept !== (trip < 0.0))
                    fail($sformatf("bit %0d kept %b, but code %0d trips at %.3f mV", bit_index, kept,
                                   tested, trip));
                if (kept === 1'b1)
                    prefix = tested;
                slot_votes = 0;
                slot_ones = 0;
            end

            // the code under test: decided bits, the bit itself, zeros below
            if (cycle < WAIT_CYCLES) begin
                if (trim !== '0)
                    fail($sformatf("cycle %0d: trim %b during the wait", cycle, trim));
            end else if (cycle < DONE_CYCLE) begin
                bit_index = 5 - (cycle - WAIT_CYCLES) / SLOT_CYCLES;
                if (trim !== (prefix | (6'd1 << bit_index)))
                    fail($sformatf("cycle %0d: trim %b while bit %0d is under test after %b",
                                   cycle, trim, bit_index, prefix));
            end
        end
        final_code = trim;
        if (final_code !== prefix)
            fail($sformatf("trim %b at done, expected %b from the votes", final_code, prefix));

        // Hold with decision scrambled
        scramble = 1'b1;
        repeat (HOLD_CYCLES) begin
            scramble_bit = uniform(0.0, 1.0) < 0.5;
            @(negedge clk);
            expect_outputs("after done", final_code, 1'b0, 1'b1);
        end
        scramble = 1'b0;
        auditing = 1'b0;

        // Final code against the noise-free search
        distance = int'(final_code) - int'(expected);
        if (distance < 0)
            distance = -distance;
        if (!marginal && distance != 0)
            fail($sformatf("code %0d, noise-free search gives %0d", final_code, expected));
        if (marginal && distance > MARGINAL_CODES)
            fail($sformatf("code %0d, noise-free search gives %0d, %0d codes apart", final_code,
                           expected, distance));
        if (search_trip(0) >= 0.0 && final_code !== 6'd0)
            fail($sformatf("code %0d past the low end of the range", final_code));
        if (search_trip(63) <= 0.0 && final_code !== 6'd63)
            fail($sformatf("code %0d past the high end of the range", final_code));

        // Residual with search low: half a step plus the DNL of the steps and of the half unit,
        // and one step more where the code may be one off
        residual_mv = slicer.trip_mv(final_code, 1'b0);
        bound_mv = step_mv / 2.0 + dnl_mv + magnitude(2.0 * slicer.half_mv - step_mv / 2.0);
        if (marginal)
            bound_mv += MARGINAL_CODES * (step_mv + dnl_mv);
        if (in_range && magnitude(residual_mv) > bound_mv)
            fail($sformatf("residual %.3f mV, bound %.3f mV", residual_mv, bound_mv));

        passed = case_errors == 0;
        reason = listed_miss(case_name);
        listed = !passed && reason != "";
        if (passed)
            verdict = "pass";
        else if (listed)
            verdict = "miss (listed):";
        else
            verdict = "FAIL";
        note = marginal ? "marginal" : "clear";
        limit = "outside the range";
        if (in_range)
            limit = $sformatf("within %.3f", bound_mv);
        $display("%s %s: offset %8.3f mV, code %2d, noise-free %2d (%s), residual %7.3f mV %s",
                 verdict, case_name, offset_mv, final_code, expected, note, residual_mv, limit);
        if (listed)
            $display("    %s", reason);
        if (!passed && case_errors > REASONS_SHOWN)
            $display("    %s: %0d more", case_name, case_errors - REASONS_SHOWN);
    endtask

    initial begin
        real   reach_mv;
        real   low_end_mv;
        real   high_end_mv;
        real   width_mv;
        real   offsets_mv[CASES];
        int    count;
        int    failures;
        int    misses;
        bit    passed;
        bit    listed;
        string name;

        // parameters are read at time zero
        #0.5;
        reach_mv = 0.0;
        for (int bit_index = 0; bit_index < 6; bit_index++)
            reach_mv += slicer.weight_mv[bit_index];
        step_mv = (slicer.trip_mv(6'd63, 1'b0) - slicer.trip_mv(6'd0, 1'b0)) / 63.0;
        dnl_mv = 0.0;
        for (int code = 0; code < 63; code++)
            dnl_mv = magnitude(slicer.trip_mv(6'(code + 1), 1'b0) - slicer.trip_mv(6'(code), 1'b0)
                               - step_mv) > dnl_mv
                     ? magnitude(slicer.trip_mv(6'(code + 1), 1'b0) - slicer.trip_mv(6'(code), 1'b0)
                                 - step_mv)
                     : dnl_mv;

        // Total offsets: one draw in each of INSIDE_CASES equal parts of the range, then the
        // ends, where code 0 or 63 trips at zero during the search
        low_end_mv = -(reach_mv - slicer.half_mv);
        high_end_mv = reach_mv + slicer.half_mv;
        width_mv = (high_end_mv - low_end_mv) / INSIDE_CASES;
        count = 0;
        for (int part = 0; part < INSIDE_CASES; part++)
            offsets_mv[count++] = low_end_mv + width_mv * (part + uniform(0.0, 1.0));
        repeat (EDGE_CASES) begin
            offsets_mv[count++] = high_end_mv - uniform(0.1, 2.0);
            offsets_mv[count++] = low_end_mv + uniform(0.1, 2.0);
            offsets_mv[count++] = high_end_mv + uniform(1.0, 4.0);
            offsets_mv[count++] = low_end_mv - uniform(1.0, 4.0);
        end
        repeat (FAR_CASES) begin
            offsets_mv[count++] = high_end_mv + uniform(5.0, 15.0);
            offsets_mv[count++] = low_end_mv - uniform(5.0, 15.0);
        end
        if (count != CASES)
            $fatal(1, "kunslicer_cal_bench: %0d offsets drawn for %0d cases", count, CASES);

        $display("corner %s: reach %.3f mV, step %.3f mV, DNL %.3f mV, noise %.3f mV rms, %0d offsets",
                 slicer.corner, reach_mv, step_mv, dnl_mv, slicer.noise_mv_rms, CASES);

        // Each offset with the corner's noise, then without noise
        failures = 0;
        misses = 0;
        foreach (offsets_mv[index]) begin
            for (int quiet = 0; quiet < 2; quiet++) begin
                name = $sformatf("%s case %02d", slicer.corner, index);
                if (quiet)
                    name = {name, " quiet"};
                slicer.seed = 32'd1000 + 32'(index) * 32'd7919;
                run_case(name, offsets_mv[index], quiet, passed, listed);
                if (listed)
                    misses++;
                else if (!passed)
                    failures++;
            end
        end
        $display("listed_misses = %0d", misses);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule

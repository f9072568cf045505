// Vote-window test of kunslicer_cal against a slicer with two edges of decision latency

`timescale 1ns / 1ps

module kunslicer_cal_tb;

    localparam real PERIOD_NS = 4.0;
    localparam real STEP_MV = 1.0;
    localparam int WAIT_CYCLES = 8;
    localparam int DONE_CYCLE = 56;
    localparam int VOTES_PER_BIT = 5;
    localparam int HOLD_CYCLES = 40;

    logic       clk_cal = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision;
    logic [5:0] trim;
    logic       squelch;
    logic       done;

    kunslicer_cal dut (
        .clk_cal  (clk_cal),
        .rst_n    (rst_n),
        .decision (decision),
        .trim     (trim),
        .squelch  (squelch),
        .done     (done)
    );

    always #(PERIOD_NS / 2) clk_cal = !clk_cal;

    // Slicer stand-in
    // The trip point rises one step a code, and the half-unit source sits a quarter step low
    // while squelch is asserted. With the inputs shorted q is 1 when the trip point is below zero.
    real        offset_mv = 0.0;
    logic       scramble = 1'b0;
    int         scramble_seed = 17;
    logic       compared = 1'b0;
    logic       captured = 1'b0;
    logic [5:0] compared_code = '0;
    logic [5:0] captured_code = '0;

    function automatic logic trips_below_zero(input real offset, input logic [5:0] code);
        return offset + (real'(code) - 31.75) * STEP_MV < 0.0;
    endfunction

    function automatic logic [5:0] expected_code(input real offset);
        logic [5:0] best = '0;
        for (int code = 0; code < 64; code++)
            if (trips_below_zero(offset, 6'(code)))
                best = 6'(code);
        return best;
    endfunction

    // Comparison at edge n, flip-flop at n+1, logic at n+2
    always @(posedge clk_cal) begin
        compared      <= scramble ? 1'($random(scramble_seed)) : trips_below_zero(offset_mv, trim);
        compared_code <= trim;
        captured      <= compared;
        captured_code <= compared_code;
    end

    assign decision = captured;

    // Vote audit
    int         errors = 0;
    int         votes_in_slot = 0;
    int         votes_total = 0;
    logic [5:0] slot_code = '0;

    always @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) begin
            votes_in_slot = 0;
            votes_total = 0;
            slot_code = '0;
        end else if (!done) begin
            if (trim != slot_code) begin
                if (slot_code != '0 && votes_in_slot != VOTES_PER_BIT) begin
                    $display("FAIL %t: code %b got %0d votes, expected %0d",
                             $time, slot_code, votes_in_slot, VOTES_PER_BIT);
                    errors++;
                end
                slot_code = trim;
                votes_in_slot = 0;
            end
            if (dut.counting) begin
                if (captured_code != trim) begin
                    $display("FAIL %t: vote counted for code %b was made with code %b",
                             $time, trim, captured_code);
                    errors++;
                end
                votes_in_slot++;
                votes_total++;
            end
        end
    end

    task automatic expect_outputs(input string when, input logic [5:0] code,
                                  input logic squelch_level, input logic done_level);
        if (trim !== code || squelch !== squelch_level || done !== done_level) begin
            $display("FAIL %t, %s: trim %b squelch %b done %b, expected %b %b %b",
                     $time, when, trim, squelch, done, code, squelch_level, done_level);
            errors++;
        end
    endtask

    task automatic hold_reset();
        @(negedge clk_cal);
        rst_n = 1'b0;
        #0.1;
        expect_outputs("reset asserted", '0, 1'b1, 1'b0);
        repeat (3) @(negedge clk_cal);
        expect_outputs("in reset", '0, 1'b1, 1'b0);
    endtask

    // One calibration from reset at a fixed offset
    task automatic run_search(input real offset, output logic passed);
        int         errors_before;
        logic [5:0] target;
        logic [5:0] final_code;

        errors_before = errors;
        offset_mv = offset;
        target = expected_code(offset);
        scramble = 1'b0;
        hold_reset();
        rst_n = 1'b1;

        for (int cycle = 1; cycle <= DONE_CYCLE; cycle++) begin
            @(negedge clk_cal);
            if (cycle < WAIT_CYCLES)
                expect_outputs("wait", '0, 1'b1, 1'b0);
            else if (cycle == WAIT_CYCLES)
                expect_outputs("first code", 6'b100000, 1'b1, 1'b0);
            else if (cycle < DONE_CYCLE && (done !== 1'b0 || squelch !== 1'b1)) begin
                $display("FAIL %t: done %b squelch %b at cycle %0d of the search",
                         $time, done, squelch, cycle);
                errors++;
            end
        end
        expect_outputs("done", target, 1'b0, 1'b1);
        if (votes_in_slot != VOTES_PER_BIT || votes_total != 6 * VOTES_PER_BIT) begin
            $display("FAIL %t: %0d votes in the last bit and %0d in all, expected %0d and %0d",
                     $time, votes_in_slot, votes_total, VOTES_PER_BIT, 6 * VOTES_PER_BIT);
            errors++;
        end

        // Decision is ignored once done
        final_code = trim;
        scramble = 1'b1;
        repeat (HOLD_CYCLES) begin
            @(negedge clk_cal);
            expect_outputs("hold", final_code, 1'b0, 1'b1);
        end
        scramble = 1'b0;

        passed = errors == errors_before;
        $display("%s offset %6.2f mV: code %0d, expected %0d",
                 passed ? "pass" : "FAIL", offset, final_code, target);
    endtask

    // Reset asserted between edges in the middle of a search
    task automatic run_abort(output logic passed);
        int errors_before;

        errors_before = errors;
        offset_mv = -9.4;
        hold_reset();
        rst_n = 1'b1;
        repeat (29) @(posedge clk_cal);
        #1.3;
        rst_n = 1'b0;
        #0.1;
        expect_outputs("reset during search", '0, 1'b1, 1'b0);
        repeat (2) @(negedge clk_cal);
        expect_outputs("reset during search, held", '0, 1'b1, 1'b0);

        passed = errors == errors_before;
        $display("%s reset during search", passed ? "pass" : "FAIL");
    endtask

    // Both signs, near zero and both ends of the range
    real offsets_mv[] = '{0.0, 0.2, -0.2, 0.3, -0.3, 0.8, -0.8, 5.1, -7.9, 12.6, -12.6,
                          20.45, -24.05, 31.0, -31.0, 31.6, -31.6, 40.0, -40.0};

    initial begin
        int   passes;
        int   failures;
        logic passed;

        $timeformat(-9, 1, " ns", 0);
        passes = 0;
        failures = 0;

        run_abort(passed);
        if (passed) passes++;
        else failures++;

        foreach (offsets_mv[i]) begin
            run_search(offsets_mv[i], passed);
            if (passed) passes++;
            else failures++;
        end

        $display("%0d passed, %0d failed", passes, failures);
        if (failures != 0)
            $fatal(1, "vote-window test failed");
        $finish;
    end

endmodule

// Reset test of kunslicer_cal: no output bit may be unknown once reset has been asserted

`timescale 1ns / 1ps

module kunslicer_cal_reset_tb;

    localparam real PERIOD_NS = 4.0;
    localparam real NEAR_NS = 0.01;
    localparam int DONE_CYCLE = 56;
    localparam int UNKNOWN_CYCLES = 5;
    localparam int HOLD_CYCLES = 8;
    localparam int RESET_CYCLES = 2;
    localparam int REPORTS_SHOWN = 10;

    // Release of reset against a rising edge of clk_cal. AT_EDGE and ON_EDGE fall in the edge's
    // time step; ON_EDGE waits there until the logic has seen the edge, so it is seen one edge
    // later.
    typedef enum int {BEFORE_EDGE, AT_EDGE, ON_EDGE, AFTER_EDGE} release_t;

    // Power-up: rst_n and decision unknown, every register of the logic unknown
    logic       clk_cal = 1'b0;
    logic       rst_n;
    logic       decision;
    logic [5:0] trim;
    logic       squelch;
    logic       done;

    kunslicer_cal cal (
        .clk_cal  (clk_cal),
        .rst_n    (rst_n),
        .decision (decision),
        .trim     (trim),
        .squelch  (squelch),
        .done     (done)
    );

    always #(PERIOD_NS / 2) clk_cal = !clk_cal;

    // Output audit from the first assertion of reset on
    bit armed = 1'b0;
    int unknown_outputs = 0;
    int reset_errors = 0;
    int samples = 0;
    int reports = 0;

    task automatic report(input string message);
        if (reports < REPORTS_SHOWN)
            $display("    %0.3f ns: %s", $realtime, message);
        reports++;
    endtask

    task automatic sample(input string when);
        logic [7:0] outputs;

        if (!armed)
            return;
        outputs = {done, squelch, trim};
        samples++;
        for (int index = 0; index < 8; index++)
            if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
                unknown_outputs++;
                report($sformatf("%s: done %b squelch %b trim %b", when, done, squelch, trim));
            end
        if (rst_n === 1'b0 && (trim !== '0 || squelch !== 1'b1 || done !== 1'b0)) begin
            reset_errors++;
            report($sformatf("%s, in reset: done %b squelch %b trim %b", when, done, squelch, trim));
        end
    endtask

    always @(negedge clk_cal)
        sample("falling edge");

    always @(posedge clk_cal)
        #0.001 sample("after a rising edge");

    always @(trim or squelch or done)
        sample("output change");

    // Decision: unknown for a while after each release, then a seeded random bit a cycle
    int          decision_seed = 77;
    int          unknown_left = 0;

    always @(negedge clk_cal)
        if (rst_n !== 1'b1 || unknown_left > 0) begin
            decision = 1'bx;
            if (rst_n === 1'b1)
                unknown_left--;
        end else begin
            decision = 1'($random(decision_seed));
        end

    // Asynchronous assertion, either between edges or at the same time step as a rising edge
    task automatic assert_reset(input bit at_edge);
        @(negedge clk_cal);
        if (at_edge)
            #(PERIOD_NS / 2);
        else
            #(PERIOD_NS / 4);
        rst_n = 1'b0;
        decision = 1'bx;
        armed = 1'b1;
        #0.001 sample("reset asserted");
        if (trim !== '0 || squelch !== 1'b1 || done !== 1'b0) begin
            reset_errors++;
            report("reset did not act at once");
        end
    endtask

    // Release near a rising edge, then run to done and some cycles beyond
    task automatic release_and_run(input release_t timing, output int done_edge);
        realtime first_edge;
        logic [5:0] final_code;

        @(negedge clk_cal);
        first_edge = $realtime + PERIOD_NS / 2;
        unknown_left = UNKNOWN_CYCLES;
        case (timing)
            BEFORE_EDGE: #(PERIOD_NS / 2 - NEAR_NS);
            AT_EDGE: #(PERIOD_NS / 2);
            ON_EDGE: @(posedge clk_cal) #0;
            AFTER_EDGE: begin
                #(PERIOD_NS / 2 + NEAR_NS);
                first_edge += PERIOD_NS;
            end
        endcase
        rst_n = 1'b1;

        // edges numbered from the first at or after the release
        done_edge = 0;
        while (done_edge == 0) begin
            @(posedge clk_cal);
            #0.001;
            if (done === 1'b1)
                done_edge = int'(($realtime - first_edge) / PERIOD_NS) + 1;
            else if ($realtime - first_edge > (DONE_CYCLE + 4) * PERIOD_NS)
                done_edge = -1;
            else if (squelch !== 1'b1 || done !== 1'b0) begin
                reset_errors++;
                report($sformatf("search: done %b squelch %b", done, squelch));
            end
        end

        final_code = trim;
        repeat (HOLD_CYCLES) begin
            @(negedge clk_cal);
            if (trim !== final_code || squelch !== 1'b0 || done !== 1'b1) begin
                reset_errors++;
                report($sformatf("after done: done %b squelch %b trim %b, code %b", done, squelch,
                                 trim, final_code));
            end
        end
    endtask

    // A search started by a reset released between edges, for a reset to land in
    task automatic start_search();
        assert_reset(1'b0);
        @(negedge clk_cal);
        unknown_left = UNKNOWN_CYCLES;
        #(PERIOD_NS / 4) rst_n = 1'b1;
    endtask

    // One reset: asserted after a number of edges of a search (or at power-up), then released
    // near an edge and followed to done
    task automatic run(input string name, input int search_edges, input bit at_edge,
                       input release_t timing);
        int done_edge;
        int unknown_before;
        int errors_before;
        bit in_time;
        string verdict;

        unknown_before = unknown_outputs;
        errors_before = reset_errors;
        if (search_edges >= 0) begin
            start_search();
            repeat (search_edges) @(posedge clk_cal);
        end
        assert_reset(at_edge);
        repeat (RESET_CYCLES) @(negedge clk_cal);
        release_and_run(timing, done_edge);

        // A release at the same time step as the edge may be seen at that edge or the next.
        in_time = done_edge == DONE_CYCLE
                  || ((timing == AT_EDGE || timing == ON_EDGE) && done_edge == DONE_CYCLE + 1);
        if (!in_time)
            reset_errors++;
        if (in_time && unknown_outputs == unknown_before && reset_errors == errors_before)
            verdict = "pass";
        else
            verdict = "FAIL";
        if (done_edge < 0)
            $display("%s %s: done did not rise, %0d unknown output bits", verdict, name,
                     unknown_outputs - unknown_before);
        else
            $display("%s %s: done at edge %0d after release, code %0d, %0d unknown output bits",
                     verdict, name, done_edge, trim, unknown_outputs - unknown_before);
    endtask

    initial begin
        // power-up with rst_n unknown over the first three rising edges
        #(2.5 * PERIOD_NS);
        run("power-up, release just before an edge", -1, 1'b0, BEFORE_EDGE);
        run("in the wait, release late in an edge's time step", 3, 1'b0, ON_EDGE);
        run("at the edge of the first code, release just after an edge", 7, 1'b1, AFTER_EDGE);
        run("mid-search, release at an edge", 20, 1'b0, AT_EDGE);
        run("at the edge that ends a slot, release just before an edge", 31, 1'b1, BEFORE_EDGE);
        run("in the last slot, release just after an edge", 52, 1'b0, AFTER_EDGE);
        run("at the edge that sets done, release late in an edge's time step", 55, 1'b1, ON_EDGE);
        run("after done, release just before an edge", DONE_CYCLE + 10, 1'b0, BEFORE_EDGE);
        run("after done at an edge, release just after an edge", DONE_CYCLE + 10, 1'b1, AFTER_EDGE);

        $display("%0d samples of 8 output bits", samples);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule

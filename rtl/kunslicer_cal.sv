// Start-up offset calibration of the kunslicer slicer. While squelch holds both inputs at the
// common mode, a successive-approximation search sets the trim bits from 5 down to 0 and keeps a
// bit when at least 3 of 5 decisions are 1, since the trip point then still lies below zero.
// After a wait of 8 cycles each bit takes 8, so done rises 56 cycles after reset is released,
// and from then on trim holds and decision is ignored.

module kunslicer_cal (
    input  logic       clk_cal,
    input  logic       rst_n,
    input  logic       decision,
    output logic [5:0] trim,
    output logic       squelch,
    output logic       done
);

    // A comparison reaches decision two edges after it is made, so the two decisions that
    // follow a code change were made with the old code. Phases 0 and 1 drop them, 2 to 6
    // count the votes, and phase 7 settles the bit and writes the next code.
    localparam logic [2:0] FIRST_VOTE = 3'd2;
    localparam logic [2:0] LAST_VOTE  = 3'd6;
    localparam logic [2:0] LAST_PHASE = 3'd7;

    logic [2:0] phase;
    logic [5:0] probe;
    logic [2:0] votes;
    logic       counting;
    logic       keep;

    assign counting = |probe && phase >= FIRST_VOTE && phase <= LAST_VOTE;
    assign keep     = votes >= 3'd3;
    assign squelch  = !done;

    // Only phase[0] toggles on the first edge after reset, so a release close to that edge
    // delays the whole search by a cycle and corrupts nothing.
    always_ff @(posedge clk_cal or negedge rst_n) begin
        if (!rst_n) begin
            phase <= '0;
            probe <= '0;
            votes <= '0;
            trim  <= '0;
            done  <= 1'b0;
        end else if (!done) begin
            phase <= phase + 3'd1;

            if (counting && decision)
                votes <= votes + 3'd1;

            // End of a slot: the wait, or the bit under test
            if (phase == LAST_PHASE) begin
                votes <= '0;
                if (probe == '0) begin
                    probe <= 6'b100000;
                    trim  <= 6'b100000;
                end else begin
                    probe <= probe >> 1;
                    trim  <= (keep ? trim : trim & ~probe) | (probe >> 1);
                    done  <= probe[0];
                end
            end
        end
    end

endmodule

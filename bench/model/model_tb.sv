// Model bench's own runs: clock to q at 5 mV and 1 GS/s, then one calibration through
// kunslicer_cal at 250 MHz with the driver squelched

`timescale 1ns / 1fs

module model_tb;

    real        vin = 0.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       calibrating = 1'b0;
    logic       decision = 1'b0;
    logic [5:0] cal_trim;
    logic       squelch;
    logic       done;
    logic       q;
    logic       qb;

    kunslicer_model slicer (
        .vin    (vin),
        .clk    (clk),
        .trim   (calibrating ? cal_trim : 6'd31),
        .search (calibrating ? squelch : 1'b0),
        .q      (q),
        .qb     (qb)
    );

    kunslicer_cal cal (
        .clk_cal  (clk),
        .rst_n    (rst_n),
        .decision (decision),
        .trim     (cal_trim),
        .squelch  (squelch),
        .done     (done)
    );

    // receiver flip-flop
    always @(posedge clk)
        decision <= q;

    // clock to q, worse of the rising and falling edges
    realtime last_rise = 0.0;
    real     worst_ps = 0.0;
    int      moves = 0;

    always @(posedge clk)
        last_rise = $realtime;

    always @(q) begin
        if (!calibrating && $realtime > 0.0) begin
            moves++;
            if (($realtime - last_rise) * 1e3 > worst_ps)
                worst_ps = ($realtime - last_rise) * 1e3;
        end
    end

    initial begin
        real trip_mv;
        int  cycles;

        if (!$value$plusargs("trip_mv=%f", trip_mv))
            $fatal(1, "model_tb: no +trip_mv=");

        // 1 GS/s, input flipping each cycle half a cycle before the edge, no noise
        slicer.noise_on = 1'b0;
        vin = (trip_mv - 5.0) * 1e-3;
        for (int cycle = 0; cycle < 12; cycle++) begin
            #0.5 clk = 1'b1;
            #0.4 vin = (trip_mv + (cycle % 2 == 0 ? 5.0 : -5.0)) * 1e-3;
            #0.1 clk = 1'b0;
        end
        if (moves < 10)
            $fatal(1, "model_tb: q moved %0d times in 12 cycles", moves);
        $display("model_delay_ps = %.4f", worst_ps);

        // calibration at 250 MHz, inputs at the common mode, noise from the estimate
        slicer.noise_on = 1'b1;
        calibrating = 1'b1;
        vin = 0.0;
        #1 rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 200) begin
            #2 clk = 1'b1;
            #2 clk = 1'b0;
            cycles++;
        end
        if (!done)
            $fatal(1, "model_tb: done never rose");
        $display("calibrated_code = %0d", cal_trim);
        $display("calibration_cycles = %0d", cycles);
        $display("residual_mv = %.4f", slicer.trip_mv(cal_trim, 1'b0));
        $finish;
    end

endmodule

// Probe of kunslicer_model for the Python tests: prints what the model does at fixed points

`timescale 1ns / 1fs

module model_probe_tb;

    real        vin = 0.0;
    logic       clk = 1'b0;
    logic [5:0] trim = 6'd0;
    logic       search = 1'b0;
    logic       q;
    logic       qb;

    kunslicer_model slicer (.vin(vin), .clk(clk), .trim(trim), .search(search), .q(q), .qb(qb));

    realtime rise;
    realtime moved;

    always @(q)
        moved = $realtime;

    // one decision at 1 GS/s with the clock high for high_ns; returns q after the cycle
    task automatic decide(input real volts, input real high_ns);
        vin = volts;
        #0.5 clk = 1'b1;
        rise = $realtime;
        #(high_ns) clk = 1'b0;
        #(1.0 - high_ns);
    endtask

    initial begin
        int ones;
        real trip;

        $display("trip_0_low = %.6f", slicer.trip_mv(6'd0, 1'b0));
        $display("trip_63_high = %.6f", slicer.trip_mv(6'd63, 1'b1));
        $display("trip_32_low = %.6f", slicer.trip_mv(6'd32, 1'b0));
        $display("trip_5_low = %.6f", slicer.trip_mv(6'd5, 1'b0));

        // no noise: delay at 5 mV over, and at 70 mV under the trip point
        slicer.noise_on = 1'b0;
        trip = slicer.trip_mv(trim, search);
        decide((trip + 5.0) * 1e-3, 0.5);
        $display("q_above = %0d", q);
        $display("delay_5mv_ps = %.6f", (moved - rise) * 1e3);
        decide((trip - 70.0) * 1e-3, 0.5);
        $display("q_below = %0d", q);
        $display("delay_70mv_ps = %.6f", (moved - rise) * 1e3);

        // 0.01 mV over: the law gives 440.7 ps, the latch part 410.7 ps. Lost with the clock
        // high for 0.4 ns, taken with it high for 0.45 ns.
        decide((trip + 0.01) * 1e-3, 0.4);
        $display("q_lost = %0d", q);
        decide((trip + 0.01) * 1e-3, 0.45);
        $display("q_taken = %0d", q);

        // noise: one sigma above the trip point
        slicer.noise_on = 1'b1;
        ones = 0;
        for (int sample = 0; sample < 4000; sample++) begin
            decide((trip + 1.0) * 1e-3, 0.5);
            ones += q;
        end
        $display("share_one_sigma = %.6f", ones / 4000.0);
        $finish;
    end

endmodule

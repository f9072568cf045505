// Long records on the model: the trim transfer over all 64 codes, and the calibration through
// kunslicer_cal over many seeded offsets, each printed as CSV lines for doc/ and its plots

`timescale 1ns / 1fs

module records_tb;

    real        vin = 0.0;
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       decision = 1'b0;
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

    always @(posedge clk)
        decision <= q;

    // offsets drawn apart from the model's noise, so that both streams stay fixed
    int unsigned draw_seed;

    function automatic real uniform();
        draw_seed ^= draw_seed << 13;
        draw_seed ^= draw_seed >> 17;
        draw_seed ^= draw_seed << 5;
        return (real'(draw_seed) + 0.5) / 4294967296.0;
    endfunction

    function automatic real gaussian();
        return $sqrt(-2.0 * $ln(uniform())) * $cos(6.283185307179586 * uniform());
    endfunction

    task automatic calibrate(output int cycles);
        rst_n = 1'b1;
        #1 rst_n = 1'b0;
        #1 rst_n = 1'b1;
        cycles = 0;
        while (!done && cycles < 200) begin
            #2 clk = 1'b1;
            #2 clk = 1'b0;
            cycles++;
        end
    endtask

    initial begin
        string record;
        int    count;
        real   sigma_mv;
        real   offset;
        real   reach_low;
        real   reach_high;
        real   residual;
        int    cycles;
        int    outside;
        int    in_range;

        if (!$value$plusargs("record=%s", record))
            $fatal(1, "records_tb: no +record=transfer or +record=calibration");

        if (record == "transfer") begin
            $display("code,trip_mv,step_mv");
            for (int code = 0; code < 64; code++)
                $display("%0d,%.5f,%.5f", code, slicer.trip_mv(6'(code), 1'b0),
                         code == 0 ? 0.0 : slicer.trip_mv(6'(code), 1'b0) - slicer.trip_mv(6'(code - 1), 1'b0));
            $finish;
        end

        if (record != "calibration")
            $fatal(1, "records_tb: unknown record %s", record);
        if (!$value$plusargs("count=%d", count) || count < 1)
            $fatal(1, "records_tb: no +count=N");
        if (!$value$plusargs("sigma_mv=%f", sigma_mv) || sigma_mv <= 0.0)
            $fatal(1, "records_tb: no +sigma_mv=X");
        if (!$value$plusargs("draw_seed=%d", draw_seed) || draw_seed == 0)
            draw_seed = 7;

        // an offset that the DAC can cancel moves the trip point of code 63 no lower than zero,
        // and that of code 0 no higher
        reach_low = -slicer.trip_mv(6'd63, 1'b0);
        reach_high = -slicer.trip_mv(6'd0, 1'b0);
        outside = 0;
        in_range = 0;
        $display("seed,offset_mv,code,residual_mv,in_range");
        for (int index = 0; index < count; index++) begin
            offset = sigma_mv * gaussian();
            slicer.mismatch_mv = offset;
            calibrate(cycles);
            if (done !== 1'b1 || $isunknown(trim))
                $fatal(1, "records_tb: the calibration ended without a code");
            residual = slicer.trip_mv(trim, 1'b0);
            if (offset > reach_low && offset < reach_high) begin
                in_range++;
                if (residual > 1.5 || residual < -1.5)
                    outside++;
            end
            $display("%0d,%.5f,%0d,%.5f,%0d", index, offset, trim, residual,
                     offset > reach_low && offset < reach_high);
        end
        $display("# %0d of %0d offsets within the trim range, %0d of them left outside +-1.5 mV",
                 in_range, count, outside);
        $finish;
    end

endmodule

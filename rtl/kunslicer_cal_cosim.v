// d_cosim top of kunslicer_cal, built by ngspice vlnggen

// The port order of a verilated model is not the source order, so the d_cosim instance gets
// one input and one output vector, most significant bit first:
// [rst_n decision clk_cal] and [done squelch trim5 trim4 trim3 trim2 trim1 trim0].
module kunslicer_cal_cosim (
    input  wire [2:0] pins_in,
    output wire [7:0] pins_out
);

    kunslicer_cal cal (
        .clk_cal  (pins_in[0]),
        .decision (pins_in[1]),
        .rst_n    (pins_in[2]),
        .trim     (pins_out[5:0]),
        .squelch  (pins_out[6]),
        .done     (pins_out[7])
    );

endmodule

* system bench: clock, squelched driver and the verilated calibration logic

* clock through the harness's buffer, 250 MHz during calibration, then 1 GS/s
eclk clk_src 0 clk_unit 0 {vdd}

* driver: squelched by the logic, whose squelch is the DAC's search pin
bsrcp srcp 0 v = {vcm} + 0.5 * v(data_v) * (1 - v(search) / {vdd})
bsrcn srcn 0 v = {vcm} - 0.5 * v(data_v) * (1 - v(search) / {vdd})

* calibration logic, verilated, with 10 ps bridges
aclocks [clk_cal_unit rst_n_unit] [clk_cal_d rst_n_d] unit_in
adecision [decision] [decision_d] logic_in
acal [rst_n_d decision_d clk_cal_d] [done_d squelch_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d] null cal
aout [done_d squelch_d trim5_d trim4_d trim3_d trim2_d trim1_d trim0_d]
+ [done search trim5 trim4 trim3 trim2 trim1 trim0] logic_out
.model unit_in adc_bridge(in_low=0.5 in_high=0.5 rise_delay=10p fall_delay=10p)
.model logic_in adc_bridge(in_low={vdd / 2} in_high={vdd / 2} rise_delay=10p fall_delay=10p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=10p t_fall=10p)
.model cal d_cosim simulation="$ROOT/build/rtl/kunslicer_cal_cosim.so" delay=10p

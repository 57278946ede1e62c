* modulator in its bench: input, reset and the averaging logic in d_cosim
* The deck brings its own supply, references, speed pin and clocks, from sources.spi or written out.

.include ../spice/integrator1.spice
.include ../spice/integrator2.spice
.include ../spice/quantizer.spice
.include ../spice/modulator.spice

.param vin=0.5 reset_cycles=4 vstep=0 step_time=1m

* input, vcm +- vin/2 through 500 ohm, stepping by vstep at step_time
vinp_src vinp_src 0 pwl(0 {0.9 + vin/2} {step_time} {0.9 + vin/2} {step_time + edge} {0.9 + (vin + vstep)/2})
rinp vinp_src vinp 500
vinn_src vinn_src 0 pwl(0 {0.9 - vin/2} {step_time} {0.9 - vin/2} {step_time + edge} {0.9 - (vin + vstep)/2})
rinn vinn_src vinn 500

* reset
vreset reset_src 0 pwl(0 0 {reset_cycles*period + 300n} 0 {reset_cycles*period + 300n + edge} {vdd})
rreset reset_src reset_n 50

xdut vdd 0 vinp vinn vrefp vrefn vcm lp phi1 phi1e phi2 phi2e sel0 sel1 sel2 sel3 sel4 sel5 sel6 t0 t1 t2 t3 t4 t5 t6 modulator

* logic inputs, as in the thresholds bench
ct0 t0 0 3f
ct1 t1 0 3f
ct2 t2 0 3f
ct3 t3 0 3f
ct4 t4 0 3f
ct5 t5 0 3f
ct6 t6 0 3f

* averaging logic, the RTL in Icarus
* The input bridge's 2.5 ns stands for the logic's worst clock-to-output path in the flow,
* 2.45 ns at its slow corner with the 5% derate.
* Vectors list their most significant bit first.
abridge_in [phi1e reset_n t0 t1 t2 t3 t4 t5 t6] [d_clk d_reset_n d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=2.5n fall_delay=2.5n
adwa [d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0 d_reset_n d_clk] [d_code2 d_code1 d_code0 d_sel6 d_sel5 d_sel4 d_sel3 d_sel2 d_sel1 d_sel0] dwa
.model dwa d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/dwa_cosim.vvp"]
abridge_out [d_sel0 d_sel1 d_sel2 d_sel3 d_sel4 d_sel5 d_sel6 d_code0 d_code1 d_code2] [sel0 sel1 sel2 sel3 sel4 sel5 sel6 code0 code1 code2] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=200p t_fall=200p

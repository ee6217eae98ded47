* the self-test logic's core in Icarus, through d_cosim
* The core's delay stands for the clock to output of its registers and the gates
* ahead of the boundary D inputs (about 0.2 ns in the kit's slow library), which
* keeps their hold time as the placed logic does. The bridges get their own delays,
* because XSPICE gives them 1 ns unless told.
* The delay is 201 ps, not 200. The clock bridge's event sets a timepoint, and
* 40 steps of 5 ps later the core's output fell within rounding of a timepoint,
* where the output bridge's breakpoint collapsed the step and the run stopped.
.subckt bist_core clk_div rst_n dout_q arm_d sign_d bist_done bist_pass ring_mon vddd vss
ain [dout_q rst_n clk_div] [dout_bit reset_bit clock_bit] to_logic
acore [dout_bit reset_bit clock_bit] [mon_bit pass_bit done_bit sign_bit arm_bit] core
aout [mon_bit pass_bit done_bit sign_bit arm_bit] [ring_mon bist_pass bist_done sign_d arm_d] to_analog
.model to_logic adc_bridge(in_low={0.5*vdd_logic} in_high={0.5*vdd_logic} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd_logic} t_rise=50p t_fall=50p)
.model core d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/bist_cosim.vvp"] delay=201p
.ends bist_core

* MODELS
* $ROOT is the project root, which signoff fills in. The image is built by make logic-cosim.
.model ms_logic_cosim d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/ms_cosim.vvp"] delay=20p
.model ms_logic_adc adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
* The output ramps are 50 ps, near a flop's own output edge. With 20 ps ramps ngspice rejected a
* step across a ramp more than one Icarus tick back at ss_cold, which the shim reports as a
* time reversal.
.model ms_logic_dac dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p

.subckt ms_logic VDD VSS STOP RST_N PU PUD TEST START Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 EN ENB PRE PREB
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 HIT OVF MSB

* INPUT BUFFERS
* Q0 enters twice, once for the counter clock and once for the phase register.
Xin_stop STOP VSS VSS VDD VDD stop_b sky130_fd_sc_hd__buf_1
Xin_rst_n RST_N VSS VSS VDD VDD rst_n_b sky130_fd_sc_hd__buf_1
Xin_pu PU VSS VSS VDD VDD pu_b sky130_fd_sc_hd__buf_1
Xin_pud PUD VSS VSS VDD VDD pud_b sky130_fd_sc_hd__buf_1
Xin_test TEST VSS VSS VDD VDD test_b sky130_fd_sc_hd__buf_1
Xin_start START VSS VSS VDD VDD start_b sky130_fd_sc_hd__buf_1
Xin_q0_phase Q0 VSS VSS VDD VDD q0_phase_b sky130_fd_sc_hd__buf_1
Xin_q0_count Q0 VSS VSS VDD VDD q0_count_b sky130_fd_sc_hd__buf_1
Xin_q1 Q1 VSS VSS VDD VDD q1_b sky130_fd_sc_hd__buf_1
Xin_q2 Q2 VSS VSS VDD VDD q2_b sky130_fd_sc_hd__buf_1
Xin_q3 Q3 VSS VSS VDD VDD q3_b sky130_fd_sc_hd__buf_1
Xin_q4 Q4 VSS VSS VDD VDD q4_b sky130_fd_sc_hd__buf_1
Xin_q5 Q5 VSS VSS VDD VDD q5_b sky130_fd_sc_hd__buf_1
Xin_q6 Q6 VSS VSS VDD VDD q6_b sky130_fd_sc_hd__buf_1
Xin_q7 Q7 VSS VSS VDD VDD q7_b sky130_fd_sc_hd__buf_1
Xin_q8 Q8 VSS VSS VDD VDD q8_b sky130_fd_sc_hd__buf_1

* FREEZE DELAY
Xstop_delay VDD VSS stop_b pu_b stop_late stop_cap ms_stop_delay

* Q0 carries two buffers, so every other Q gets a dummy one to keep the node buffers equally loaded
Xdummy_q1 Q1 VSS VSS VDD VDD q1_dummy sky130_fd_sc_hd__buf_1
Xdummy_q2 Q2 VSS VSS VDD VDD q2_dummy sky130_fd_sc_hd__buf_1
Xdummy_q3 Q3 VSS VSS VDD VDD q3_dummy sky130_fd_sc_hd__buf_1
Xdummy_q4 Q4 VSS VSS VDD VDD q4_dummy sky130_fd_sc_hd__buf_1
Xdummy_q5 Q5 VSS VSS VDD VDD q5_dummy sky130_fd_sc_hd__buf_1
Xdummy_q6 Q6 VSS VSS VDD VDD q6_dummy sky130_fd_sc_hd__buf_1
Xdummy_q7 Q7 VSS VSS VDD VDD q7_dummy sky130_fd_sc_hd__buf_1
Xdummy_q8 Q8 VSS VSS VDD VDD q8_dummy sky130_fd_sc_hd__buf_1

* Logic input pin and wire on each buffer, estimated
Cin_stop stop_b VSS 3f
Cin_stop_late stop_late VSS 3f
Cin_stop_cap stop_cap VSS 3f
Cin_rst_n rst_n_b VSS 3f
Cin_pu pu_b VSS 3f
Cin_pud pud_b VSS 3f
Cin_test test_b VSS 3f
Cin_start start_b VSS 3f
Cin_q0_phase q0_phase_b VSS 3f
Cin_q0_count q0_count_b VSS 3f
Cin_q1 q1_b VSS 3f
Cin_q2 q2_b VSS 3f
Cin_q3 q3_b VSS 3f
Cin_q4 q4_b VSS 3f
Cin_q5 q5_b VSS 3f
Cin_q6 q6_b VSS 3f
Cin_q7 q7_b VSS 3f
Cin_q8 q8_b VSS 3f

* DECODER INPUT GATING
* The decoder's own gating drawn ahead of the bridges: the phase copies pass only while the
* ring is frozen or preset, so that ring-rate edges stay out of d_cosim, where each one cuts
* the time step. The counter copy of Q0 is not gated.
Xhold_q0_phase ENB PRE q0_phase_b VSS VSS VDD VDD q0_phase_h sky130_fd_sc_hd__o21a_1
Xhold_q1 ENB PRE q1_b VSS VSS VDD VDD q1_h sky130_fd_sc_hd__o21a_1
Xhold_q2 ENB PRE q2_b VSS VSS VDD VDD q2_h sky130_fd_sc_hd__o21a_1
Xhold_q3 ENB PRE q3_b VSS VSS VDD VDD q3_h sky130_fd_sc_hd__o21a_1
Xhold_q4 ENB PRE q4_b VSS VSS VDD VDD q4_h sky130_fd_sc_hd__o21a_1
Xhold_q5 ENB PRE q5_b VSS VSS VDD VDD q5_h sky130_fd_sc_hd__o21a_1
Xhold_q6 ENB PRE q6_b VSS VSS VDD VDD q6_h sky130_fd_sc_hd__o21a_1
Xhold_q7 ENB PRE q7_b VSS VSS VDD VDD q7_h sky130_fd_sc_hd__o21a_1
Xhold_q8 ENB PRE q8_b VSS VSS VDD VDD q8_h sky130_fd_sc_hd__o21a_1

* BRIDGES AND LOGIC
Ain [ stop_b stop_late stop_cap rst_n_b pu_b pud_b test_b start_b q0_phase_h q0_count_b q1_h q2_h q3_h q4_h q5_h q6_h
+ q7_h q8_h ] [ stop_d stop_late_d stop_cap_d rst_n_d pu_d pud_d test_d start_d q0_phase_d q0_count_d q1_d q2_d q3_d q4_d
+ q5_d q6_d q7_d q8_d ] ms_logic_adc
Alogic [ stop_d stop_late_d stop_cap_d rst_n_d pu_d pud_d test_d start_d q0_phase_d q0_count_d q1_d q2_d q3_d q4_d q5_d
+ q6_d q7_d q8_d ] [ en_d enb_d pre_d preb_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d
+ code7_d code8_d code9_d code10_d hit_d ovf_d msb_d ] ms_logic_cosim
Aout [ en_d enb_d pre_d preb_d code0_d code1_d code2_d code3_d code4_d code5_d code6_d code7_d
+ code8_d code9_d code10_d hit_d ovf_d msb_d ] [ en_a enb_a pre_a preb_a code0_a code1_a code2_a
+ code3_a code4_a code5_a code6_a code7_a code8_a code9_a code10_a hit_a ovf_a msb_a ] ms_logic_dac

* OUTPUT DRIVERS
Xout_en en_a VSS VSS VDD VDD EN sky130_fd_sc_hd__buf_8
Xout_enb enb_a VSS VSS VDD VDD ENB sky130_fd_sc_hd__buf_8
Xout_pre pre_a VSS VSS VDD VDD PRE sky130_fd_sc_hd__buf_2
Xout_preb preb_a VSS VSS VDD VDD PREB sky130_fd_sc_hd__buf_2
Xout_code0 code0_a VSS VSS VDD VDD CODE0 sky130_fd_sc_hd__buf_2
Xout_code1 code1_a VSS VSS VDD VDD CODE1 sky130_fd_sc_hd__buf_2
Xout_code2 code2_a VSS VSS VDD VDD CODE2 sky130_fd_sc_hd__buf_2
Xout_code3 code3_a VSS VSS VDD VDD CODE3 sky130_fd_sc_hd__buf_2
Xout_code4 code4_a VSS VSS VDD VDD CODE4 sky130_fd_sc_hd__buf_2
Xout_code5 code5_a VSS VSS VDD VDD CODE5 sky130_fd_sc_hd__buf_2
Xout_code6 code6_a VSS VSS VDD VDD CODE6 sky130_fd_sc_hd__buf_2
Xout_code7 code7_a VSS VSS VDD VDD CODE7 sky130_fd_sc_hd__buf_2
Xout_code8 code8_a VSS VSS VDD VDD CODE8 sky130_fd_sc_hd__buf_2
Xout_code9 code9_a VSS VSS VDD VDD CODE9 sky130_fd_sc_hd__buf_2
Xout_code10 code10_a VSS VSS VDD VDD CODE10 sky130_fd_sc_hd__buf_2
Xout_hit hit_a VSS VSS VDD VDD HIT sky130_fd_sc_hd__buf_2
Xout_ovf ovf_a VSS VSS VDD VDD OVF sky130_fd_sc_hd__buf_2
Xout_msb msb_a VSS VSS VDD VDD MSB sky130_fd_sc_hd__buf_2
.ends ms_logic

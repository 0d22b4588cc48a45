* merit-stamp logic as kit gates, smoke run

.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include build/logic/ms_logic_gates.sp
.include spice/ms_stop_delay.sp
.param vdd=1.8

VDD VDD 0 {vdd}
VDDL VDDL 0 {vdd}
VSS VSS 0 0

* STIMULI
* STOP rises at 30 ns and every 60 ns after, 10 ns high. One START 20 ns
* before the second STOP, none in the next window, then sleep from 185 ns.
Vstop stop_s 0 PULSE(0 {vdd} 30n 100p 100p 9.9n 60n)
Rstop stop_s STOP 100
Vrst rst_s 0 PWL(0 0 10n 0 11n {vdd})
Rrst rst_s RST_N 1k
Vpu pu_s 0 PWL(0 {vdd} 185n {vdd} 186n 0)
Rpu pu_s PU 1k
Vpud pud_s 0 PWL(0 0 20n 0 21n {vdd} 185n {vdd} 186n 0)
Rpud pud_s PUD 1k
Vtest test_s 0 0
Rtest test_s TEST 1k
Vstart start_s 0 PWL(0 0 70n 0 70.1n {vdd} 72n {vdd} 72.1n 0)
Rstart start_s START 100

* RING OF KIT TRISTATE INVERTERS
* The logic keeps EN high while it presets the ring, so the stages run only while PRE is low
* and the preset inverters never fight them.
Xrun EN PREB VSS VSS VDD VDD RUN sky130_fd_sc_hd__and2_1
Xstage0 Q8 RUN VSS VSS VDD VDD Q0 sky130_fd_sc_hd__einvp_1
Xpreset0 VSS PRE VSS VSS VDD VDD Q0 sky130_fd_sc_hd__einvp_1
Xstage1 Q0 RUN VSS VSS VDD VDD Q1 sky130_fd_sc_hd__einvp_1
Xpreset1 VSS PRE VSS VSS VDD VDD Q1 sky130_fd_sc_hd__einvp_1
Xstage2 Q1 RUN VSS VSS VDD VDD Q2 sky130_fd_sc_hd__einvp_1
Xpreset2 VDD PRE VSS VSS VDD VDD Q2 sky130_fd_sc_hd__einvp_1
Xstage3 Q2 RUN VSS VSS VDD VDD Q3 sky130_fd_sc_hd__einvp_1
Xpreset3 VSS PRE VSS VSS VDD VDD Q3 sky130_fd_sc_hd__einvp_1
Xstage4 Q3 RUN VSS VSS VDD VDD Q4 sky130_fd_sc_hd__einvp_1
Xpreset4 VDD PRE VSS VSS VDD VDD Q4 sky130_fd_sc_hd__einvp_1
Xstage5 Q4 RUN VSS VSS VDD VDD Q5 sky130_fd_sc_hd__einvp_1
Xpreset5 VSS PRE VSS VSS VDD VDD Q5 sky130_fd_sc_hd__einvp_1
Xstage6 Q5 RUN VSS VSS VDD VDD Q6 sky130_fd_sc_hd__einvp_1
Xpreset6 VDD PRE VSS VSS VDD VDD Q6 sky130_fd_sc_hd__einvp_1
Xstage7 Q6 RUN VSS VSS VDD VDD Q7 sky130_fd_sc_hd__einvp_1
Xpreset7 VSS PRE VSS VSS VDD VDD Q7 sky130_fd_sc_hd__einvp_1
Xstage8 Q7 RUN VSS VSS VDD VDD Q8 sky130_fd_sc_hd__einvp_1
Xpreset8 VDD PRE VSS VSS VDD VDD Q8 sky130_fd_sc_hd__einvp_1
* Node wire and buffer load, estimated
Cq0 Q0 VSS 5f
Cq1 Q1 VSS 5f
Cq2 Q2 VSS 5f
Cq3 Q3 VSS 5f
Cq4 Q4 VSS 5f
Cq5 Q5 VSS 5f
Cq6 Q6 VSS 5f
Cq7 Q7 VSS 5f
Cq8 Q8 VSS 5f

* LOGIC
Xlogic VDDL VSS STOP RST_N PU PUD TEST START Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 EN ENB PRE PREB
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 CODE10 HIT OVF MSB ms_logic

.control
save v(STOP) v(xlogic.stop_late) v(Q0) v(EN) v(PRE) v(HIT) v(OVF) v(CODE0) v(CODE1) v(CODE2) v(CODE3) v(CODE4)
+ v(CODE5) v(CODE6) v(CODE7) v(CODE8) v(CODE9) v(CODE10) i(VDDL)
tran 20p 225n
let code = 1*(v(code0) gt 0.9) + 2*(v(code1) gt 0.9) + 4*(v(code2) gt 0.9) + 8*(v(code3) gt 0.9) + 16*(v(code4) gt 0.9) + 32*(v(code5) gt 0.9) + 64*(v(code6) gt 0.9) + 128*(v(code7) gt 0.9) + 256*(v(code8) gt 0.9) + 512*(v(code9) gt 0.9) + 1024*(v(code10) gt 0.9)
let hit = v(hit) gt 0.9
let ovf = v(ovf) gt 0.9
meas tran en_running find v(EN) at=80n
meas tran pre_running find v(PRE) at=80n
meas tran en_frozen find v(EN) at=105n
meas tran code_w1 find code at=118n
meas tran hit_w1 find hit at=118n
meas tran ovf_w1 find ovf at=118n
meas tran code_w2 find code at=178n
meas tran hit_w2 find hit at=178n
meas tran pre_sleep find v(PRE) at=220n
meas tran q0_rise_a when v(Q0)=0.9 rise=2 from=70n
meas tran q0_rise_b when v(Q0)=0.9 rise=5 from=70n
meas tran idd_idle avg i(VDDL) from=118n to=145n
meas tran idd_sleep avg i(VDDL) from=200n to=225n
meas tran stop_rise when v(STOP)=0.9 rise=2
meas tran late_rise when v(xlogic.stop_late)=0.9 rise=2
let lsb_ps = (q0_rise_b - q0_rise_a) / 3 / 18 * 1e12
let freeze_delay_ns = (late_rise - stop_rise) * 1e9
let idd_idle_ua = -idd_idle * 1e6
let idd_sleep_ua = -idd_sleep * 1e6
print lsb_ps idd_idle_ua idd_sleep_ua freeze_delay_ns
.endc

.end

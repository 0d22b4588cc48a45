* merit-stamp ring bench: DAC and multipath ring from preset, run, freeze and resume
.include spice/ms_bias.sp
.include spice/ms_dac.sp
.include spice/ms_mgro_stage.sp
.include spice/ms_starve.sp
.include spice/ms_mgro.sp
.include benches/tb.inc
.param code=8
.param b0={floor(code/1)-2*floor(code/2)} b1={floor(code/2)-2*floor(code/4)} b2={floor(code/4)-2*floor(code/8)}
+ b3={floor(code/8)-2*floor(code/16)} b4={floor(code/16)-2*floor(code/32)}

* SUPPLIES
VDD VDD 0 {vdd}
VDDB VDDB 0 {vdd}

* PB_DAC REFERENCE
* The bias block on its own supply, so that VDD carries the DAC and ring alone
XIREF IREF 0 VDDB tb_iref
XPU PU 0 tb_level level={vdd}
XBIAS VDDB 0 IREF PU NB_PRE NB_CMP PB PUD ms_bias

* TRIM PINS
XT0 T0 0 tb_level level={b0*vdd}
XT1 T1 0 tb_level level={b1*vdd}
XT2 T2 0 tb_level level={b2*vdd}
XT3 T3 0 tb_level level={b3*vdd}
XT4 T4 0 tb_level level={b4*vdd}

* CORE
XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac
XRING VDD 0 IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro

* RING CONTROL
* Preset to 1.0 ns, run from 1.5 ns, freeze from 40 ns to 50 ns, resume to 72 ns
VPRE PRE_S 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPREB PREB_S 0 PWL(0 0 1n 0 1.05n {vdd})
VEN EN_S 0 PWL(0 0 1.5n 0 1.55n {vdd} 40.013n {vdd} 40.063n 0 50.013n 0 50.063n {vdd})
VENB ENB_S 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0 40.013n 0 40.063n {vdd} 50.013n {vdd} 50.063n 0)
RPRE PRE_S PRE 100
RPREB PREB_S PREB 100
REN EN_S EN 100
RENB ENB_S ENB 100

* LOGIC INPUT LOADS
* One buf_1 input (2 fF) and 5 fF of wire on each Q
CQ0 Q0 0 7f
CQ1 Q1 0 7f
CQ2 Q2 0 7f
CQ3 Q3 0 7f
CQ4 Q4 0 7f
CQ5 Q5 0 7f
CQ6 Q6 0 7f
CQ7 Q7 0 7f
CQ8 Q8 0 7f

.control
set num_threads=1
save v(vdd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) i(VDD) v(idac)
tran 20p 72n
meas tran vdd_level find v(vdd) at=1n
let half = vdd_level / 2

* PERIOD
meas tran t_first when v(q0)=$&half rise=3
meas tran t_last when v(q0)=$&half rise=15
let period_ns = (t_last - t_first) / 12 * 1e9
meas tran idd_avg avg i(VDD) from=$&t_first to=$&t_last
let idd_ua = -idd_avg * 1e6
meas tran idac_v avg v(idac) from=$&t_first to=$&t_last

* PHASE WIDTHS
* After Q0 rises, Q1..Q8 switch in turn, then Q0 falls, then Q1..Q8 again, then Q0 rises.
* Taking each node's first fall and first rise after t0 gives the 18 state edges in order.
meas tran t0 when v(q0)=$&half rise=14
meas tran e1 when v(q1)=$&half fall=1 td=$&t0
meas tran e10 when v(q1)=$&half rise=1 td=$&t0
meas tran e2 when v(q2)=$&half rise=1 td=$&t0
meas tran e11 when v(q2)=$&half fall=1 td=$&t0
meas tran e3 when v(q3)=$&half fall=1 td=$&t0
meas tran e12 when v(q3)=$&half rise=1 td=$&t0
meas tran e4 when v(q4)=$&half rise=1 td=$&t0
meas tran e13 when v(q4)=$&half fall=1 td=$&t0
meas tran e5 when v(q5)=$&half fall=1 td=$&t0
meas tran e14 when v(q5)=$&half rise=1 td=$&t0
meas tran e6 when v(q6)=$&half rise=1 td=$&t0
meas tran e15 when v(q6)=$&half fall=1 td=$&t0
meas tran e7 when v(q7)=$&half fall=1 td=$&t0
meas tran e16 when v(q7)=$&half rise=1 td=$&t0
meas tran e8 when v(q8)=$&half rise=1 td=$&t0
meas tran e17 when v(q8)=$&half fall=1 td=$&t0
meas tran e9 when v(q0)=$&half fall=1 td=$&t0
meas tran e18 when v(q0)=$&half rise=1 td=$&e9
let width = vector(18)
let width[0] = e1 - t0
let width[1] = e2 - e1
let width[2] = e3 - e2
let width[3] = e4 - e3
let width[4] = e5 - e4
let width[5] = e6 - e5
let width[6] = e7 - e6
let width[7] = e8 - e7
let width[8] = e9 - e8
let width[9] = e10 - e9
let width[10] = e11 - e10
let width[11] = e12 - e11
let width[12] = e13 - e12
let width[13] = e14 - e13
let width[14] = e15 - e14
let width[15] = e16 - e15
let width[16] = e17 - e16
let width[17] = e18 - e17
let ideal = (e18 - t0) / 18
let phase_err_max_pct = 100 * vecmax(abs(width / ideal - 1))
let state_widest_pct = 100 * (vecmax(width) / ideal - 1)
let state_narrowest_pct = 100 * (vecmin(width) / ideal - 1)

* AFTER THE FREEZE
meas tran r_first when v(q0)=$&half rise=2 td=50n
meas tran r_last when v(q0)=$&half rise=8 td=50n
let resume_period_ns = (r_last - r_first) / 6 * 1e9
meas tran frozen_q1 find v(q1) at=45n
meas tran frozen_q2 find v(q2) at=45n

echo period_ns = $&period_ns
echo phase_err_max_pct = $&phase_err_max_pct
echo state_widest_pct = $&state_widest_pct
echo state_narrowest_pct = $&state_narrowest_pct
let width_ps = width * 1e12
echo widths_ps $&width_ps
echo resume_period_ns = $&resume_period_ns
echo idd_ua = $&idd_ua
echo idac_v = $&idac_v
.endc
.end

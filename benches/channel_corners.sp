merit-stamp whole channel at every corner, nominal trim code
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

* KLU took this deck at ss_cold from 24.2 to 13.1 CPU minutes against the default Sparse solver
.option klu

.param amp=0.2
.param vcm=1.1 vth_offset=30m
* Nominal trim code, the trim bench's code at tt (120.11 ps free-running at code 14, schematic)
.param code=14
.csparam ftmid={amp/2}
.csparam vmid={vdd/2}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 vdd tb_iref
XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XPU pu 0 tb_step t0=1n v0=0 v1={vdd}
XRST rst_n 0 tb_step t0=5n v0=0 v1={vdd}
XTEST test 0 tb_level level=0

* STOP at 110 ns, inside the overflow-free period, so that a START just after STOP falls
* still converts in range at the slowest untrimmed corner
XSTOP stop 0 tb_clock delay=100n period=110n high=10n
* Steps held under one Icarus tick where the logic's inputs switch at ss_cold: the reset
* release, and STOP_CAP about 18 ns after each STOP rise. Rejected steps there had fallen back
* past the logic (Icarus shim time reversals at 5.8 ns and at STOP + 18.3 ns).
XHRST 0 tb_step_hint t0=5.3n span=1.5n
XHCAP0 0 tb_step_hint t0=116.3n span=4n
XHCAP1 0 tb_step_hint t0=226.3n span=4n
XHCAP2 0 tb_step_hint t0=336.3n span=4n
XHCAP3 0 tb_step_hint t0=446.3n span=4n
XHCAP4 0 tb_step_hint t0=556.3n span=4n
XHCAP5 0 tb_step_hint t0=666.3n span=4n
XHCAP6 0 tb_step_hint t0=776.3n span=4n
XHCAP7 0 tb_step_hint t0=886.3n span=4n
XHCAP8 0 tb_step_hint t0=996.3n span=4n
XHCAP9 0 tb_step_hint t0=1106.3n span=4n
XHCAP10 0 tb_step_hint t0=1216.3n span=4n
XHCAP11 0 tb_step_hint t0=1326.3n span=4n

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* Window k is live from the capture after 110 + 110 k ns to the STOP rise at 210 + 110 k ns.
* The first pulse of each window is placed at tpk, which the readout checks on FT.
XFT ft 0 tb_ft
.param tp0={210n-3n}
XP0 ft 0 tb_ft_pulse_cosim t0={tp0} amp={amp}
.param tp1={320n-25n}
XP1 ft 0 tb_ft_pulse_cosim t0={tp1} amp={amp}
.param tp2={430n-50n}
XP2 ft 0 tb_ft_pulse_cosim t0={tp2} amp={amp}
.param tp3={540n-70n}
XP3 ft 0 tb_ft_pulse_cosim t0={tp3} amp={amp}
.param tp4={650n-85n}
XP4 ft 0 tb_ft_pulse_cosim t0={tp4} amp={amp}
* START before the window opens, at STOP falling + 0.2, 2 and 5 ns: no HIT
.param tp5={660n+0.2n}
XP5 ft 0 tb_ft_pulse_cosim t0={tp5} amp={amp}
.param tp6={770n+2n}
XP6 ft 0 tb_ft_pulse_cosim t0={tp6} amp={amp}
.param tp7={880n+5n}
XP7 ft 0 tb_ft_pulse_cosim t0={tp7} amp={amp}
* START soon after the window opens, which is 5 to 12 ns after STOP falls over the corners
.param tp8={990n+10n}
XP8 ft 0 tb_ft_pulse_cosim t0={tp8} amp={amp}
.param tp9={1100n+12n}
XP9 ft 0 tb_ft_pulse_cosim t0={tp9} amp={amp}
.param tp10={1210n+17n}
XP10 ft 0 tb_ft_pulse_cosim t0={tp10} amp={amp}

.csparam tp0={tp0}
.csparam tp1={tp1}
.csparam tp2={tp2}
.csparam tp3={tp3}
.csparam tp4={tp4}
.csparam tp5={tp5}
.csparam tp6={tp6}
.csparam tp7={tp7}
.csparam tp8={tp8}
.csparam tp9={tp9}
.csparam tp10={tp10}

* CHANNEL AND LOGIC
XDUT vdd 0 ft vcm vth iref pu t0 t1 t2 t3 t4 en enb pre preb start pud
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_channel
XLOGIC vdd 0 stop rst_n pu pud test start q0 q1 q2 q3 q4 q5 q6 q7 q8 en enb pre preb
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 hit ovf msb ms_logic

CC0 code0 0 5f
CC1 code1 0 5f
CC2 code2 0 5f
CC3 code3 0 5f
CC4 code4 0 5f
CC5 code5 0 5f
CC6 code6 0 5f
CC7 code7 0 5f
CC8 code8 0 5f
CC9 code9 0 5f
CC10 code10 0 5f
CHIT hit 0 5f
COVF ovf 0 5f
CMSB msb 0 5f

.control
set num_threads=1
save v(ft) v(stop) v(xlogic.stop_late) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6)
+ v(code7) v(code8) v(code9) v(code10) v(hit) v(ovf) v(start)
tran 2n 1.36u
let nwin = 11
let tfall0 = 110n
let period = 110n
let placed = vector(nwin) * 0
let placed[0] = tp0
let placed[1] = tp1
let placed[2] = tp2
let placed[3] = tp3
let placed[4] = tp4
let placed[5] = tp5
let placed[6] = tp6
let placed[7] = tp7
let placed[8] = tp8
let placed[9] = tp9
let placed[10] = tp10
.endc
.include benches/readout.inc
.end

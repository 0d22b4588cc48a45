merit-stamp whole channel at the nominal trim code, tt
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

* KLU took this deck at tt from 46.0 to 32.6 CPU minutes against the default Sparse solver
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
XSTOP stop 0 tb_clock delay=100n period=160n high=10n

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* Window k is live from the capture after 110 + 160 k ns to the STOP rise at 260 + 160 k ns.
* The first pulse of each window is placed at tpk, which the readout checks on FT.
XFT ft 0 tb_ft
.param tp0={260n-2n}
XP0 ft 0 tb_ft_pulse_cosim t0={tp0} amp={amp}
* two pulses in window 1, the first one counts
.param tp1={420n-9.7n}
XP1 ft 0 tb_ft_pulse_cosim t0={tp1} amp={amp}
XP1b ft 0 tb_ft_pulse_cosim t0={420n-4n} amp={amp}
.param tp2={580n-17.3n}
XP2 ft 0 tb_ft_pulse_cosim t0={tp2} amp={amp}
.param tp3={740n-45n}
XP3 ft 0 tb_ft_pulse_cosim t0={tp3} amp={amp}
* freeze near fine 13 (a run of about 73.6 ns with the freeze delay)
.param tp4={900n-67n}
XP4 ft 0 tb_ft_pulse_cosim t0={tp4} amp={amp}
* a 3 ns interval right after that freeze, its START still high when STOP falls
.param tp5={1060n-3n}
XP5 ft 0 tb_ft_pulse_cosim t0={tp5} amp={amp}
* carry from coarse 31 to 32, runs of about 69.8 ns with the freeze delay
.param tp6={1220n-62.7n}
XP6 ft 0 tb_ft_pulse_cosim t0={tp6} amp={amp}
.param tp7={1380n-63.15n}
XP7 ft 0 tb_ft_pulse_cosim t0={tp7} amp={amp}
.param tp8={1540n-63.6n}
XP8 ft 0 tb_ft_pulse_cosim t0={tp8} amp={amp}
.param tp9={1700n-100n}
XP9 ft 0 tb_ft_pulse_cosim t0={tp9} amp={amp}
.param tp10={1860n-125n}
XP10 ft 0 tb_ft_pulse_cosim t0={tp10} amp={amp}
* carry from coarse 62 to 63 at the top of the range
.param tp11={2020n-130n}
XP11 ft 0 tb_ft_pulse_cosim t0={tp11} amp={amp}
.param tp12={2180n-131.2n}
XP12 ft 0 tb_ft_pulse_cosim t0={tp12} amp={amp}
* START held across the capture, then a window with no pulse that must read no HIT
.param tp13={2340n-5n}
XP13 ft 0 tb_ft_pulse_cosim t0={tp13} amp={amp}
* START 14 ns after STOP falls, just after re-arm: OVF and 1151
.param tp15={2660n-136n}
XP15 ft 0 tb_ft_pulse_cosim t0={tp15} amp={amp}
* the low end of the range, where START reaches the logic close to STOP rising
.param tp16={2820n-0.5n}
XP16 ft 0 tb_ft_pulse_cosim t0={tp16} amp={amp}
.param tp17={2980n-1n}
XP17 ft 0 tb_ft_pulse_cosim t0={tp17} amp={amp}
.param tp18={3140n-2.5n}
XP18 ft 0 tb_ft_pulse_cosim t0={tp18} amp={amp}
.param tp19={3300n-4n}
XP19 ft 0 tb_ft_pulse_cosim t0={tp19} amp={amp}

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
.csparam tp11={tp11}
.csparam tp12={tp12}
.csparam tp13={tp13}
.csparam tp15={tp15}
.csparam tp16={tp16}
.csparam tp17={tp17}
.csparam tp18={tp18}
.csparam tp19={tp19}

* CHANNEL AND LOGIC
XDUT vdd 0 ft vcm vth iref pu t0 t1 t2 t3 t4 en enb pre preb start pud
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_channel
XLOGIC vdd 0 stop rst_n pu pud test start q0 q1 q2 q3 q4 q5 q6 q7 q8 en enb pre preb
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 code10 hit ovf msb ms_logic

* Output pins see the tile's register inputs and wire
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
tran 2n 3.35u
let nwin = 20
let tfall0 = 110n
let period = 160n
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
let placed[11] = tp11
let placed[12] = tp12
let placed[13] = tp13
let placed[15] = tp15
let placed[16] = tp16
let placed[17] = tp17
let placed[18] = tp18
let placed[19] = tp19
.endc
.include benches/readout.inc
.end

merit-stamp freeze offset, one interval converted twice on the whole channel
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

.option klu

.param amp=0.2
.param vcm=1.1 vth_offset=30m
* Trim code, which benches/freeze_offset.py sets to each corner's trimmed code
.param code=8
.param interval=20n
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
XSTOP stop 0 tb_clock delay=100n period=110n high=10n

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* The same interval before the STOP rises at 210 ns and 320 ns. Window 0 is the first
* conversion after wake-up, window 1 follows a conversion.
XFT ft 0 tb_ft
.param tp0={210n-interval}
XP0 ft 0 tb_ft_pulse_cosim t0={tp0} amp={amp}
.param tp1={320n-interval}
XP1 ft 0 tb_ft_pulse_cosim t0={tp1} amp={amp}

.csparam tp0={tp0}
.csparam tp1={tp1}

* CAPTURE STEP HINT
* At ss_cold, 1.61 V the Icarus shim reported a time reversal 18.5 ns after STOP rose in window 0,
* where STOP_CAP captures and presets the frozen ring, and the run was void. The hint holds steps
* under one tick from 16.5 ns to 20 ns after each STOP rise. That covers the capture at ss_cold
* from 0 C to 70 C and 1.61 V to 1.63 V, which STOP_LATE at 11.1 to 12.0 ns puts at about 17.3
* to 18.7 ns. The capture comes earlier at tt and ff_hot, where no report was met.
XH0 0 tb_step_hint t0=226.55n span=3.5n
XH1 0 tb_step_hint t0=336.55n span=3.5n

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
save v(ft) v(stop) v(xlogic.stop_late) v(en) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(code6) v(code7) v(code8) v(code9) v(code10) v(hit) v(ovf) v(start)
tran 2n 370n
let nwin = 2
let tfall0 = 110n
let period = 110n
let placed = vector(nwin) * 0
let placed[0] = tp0
let placed[1] = tp1
.endc
.include benches/readout.inc

* FREEZE DELAY
* STOP rising to STOP_LATE rising and to EN falling, one line a window. A measure that fails
* keeps its old value, which benches/freeze_offset.py finds as an edge before STOP.
.control
let k = 0
while k lt nwin
  let tfall = tfall0 + k * period
  meas tran trise when v(stop)=vmid rise=1 from=$&tfall
  meas tran tlate when v(xlogic.stop_late)=vmid rise=1 from=$&trise
  meas tran tfreeze when v(en)=vmid fall=1 from=$&trise
  let trise_ns = trise * 1e9
  let tlate_ns = tlate * 1e9
  let tfreeze_ns = tfreeze * 1e9
  echo "freeze $&k $&trise_ns $&tlate_ns $&tfreeze_ns"
  let k = k + 1
end
.endc
.end

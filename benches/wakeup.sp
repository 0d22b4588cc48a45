merit-stamp conversion 100 ns after power-up enable
.include benches/tb.inc
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include spice/ms_channel.sp
.include benches/logic_cosim.inc

.param amp=0.2
.param vcm=1.1 vth_offset=30m
* Nominal trim code, the trim bench's code at tt (120.10 ps at code 8, schematic)
.param code=8
.csparam vmid={vdd/2}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 vdd tb_iref
XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XRST rst_n 0 tb_step t0=5n v0=0 v1={vdd}
XTEST test 0 tb_level level=0
XSTOP stop 0 tb_clock delay=0 period=160n high=10n

* Awake, then PU falls at 260 ns in the middle of a conversion (START at 220 ns),
* and rises again at 1460 ns
VPU pun 0 PWL(0 0 1n {vdd} 260n {vdd} 261n 0 1460n 0 1461n {vdd})
RPU pun pu 1k

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* FT PULSES
* 40 ns intervals at PU + 100 ns and again 480 ns later, both ending on a STOP rise
XFT ft 0 tb_ft
XP0 ft 0 tb_ft_pulse t0=220n amp={amp}
XP1 ft 0 tb_ft_pulse t0=1560n amp={amp}
XP2 ft 0 tb_ft_pulse t0=2040n amp={amp}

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

* KLU solver, faster here than the default sparse one at the same tolerances
.option klu

.control
set num_threads=1
save v(ft) v(stop) v(start) v(pre) v(hit) v(ovf) v(xdut.inp) v(vcm) v(xdut.pb_dac) v(xdut.xring.vbp)
+ v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7) v(code8) v(code9) v(code10)
tran 5n 2.16u

* FALSE EDGES WHILE WAKING
* The intended START is the FT pulse at 1560 ns. Any START rise, or PRE falling (a
* conversion started), between PU rising and 1559 ns is a false event. EN itself rises at
* wake-up, because the ring stays enabled while it is preset.
meas tran tstart when v(start)=vmid rise=1 from=1461n
meas tran tpre when v(pre)=vmid fall=1 from=1461n
let false_edges = (tstart lt 1559n) + (tpre lt 1559n)

* INPUT AND DAC BIAS AT PU + 100 NS
meas tran vinp_wake find v(xdut.inp) at=1560n
meas tran vcm_wake find v(vcm) at=1560n
meas tran pb_wake find v(xdut.pb_dac) at=1560n
meas tran pb_settled find v(xdut.pb_dac) at=2030n
let inp_kick_mv = (vinp_wake - vcm_wake) * 1000
let pbdac_error_mv = (pb_wake - pb_settled) * 1000
meas tran vbp_wake find v(xdut.xring.vbp) at=1560n
meas tran vbp_settled find v(xdut.xring.vbp) at=2030n
let vbp_error_mv = (vbp_wake - vbp_settled) * 1000

* START delay of the two conversions, against their FT pulses
meas tran tstart_settled when v(start)=vmid rise=1 from=2039n
let start_shift_ps = ((tstart - 1560n) - (tstart_settled - 2040n)) * 1e12

* BOTH CONVERSIONS
let kread = 0
let codes = vector(2)
let hits = vector(2)
let ovfs = vector(2)
while kread lt 2
  let tread = 1640n + kread * 480n
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  meas tran b7 find v(code7) at=$&tread
  meas tran b8 find v(code8) at=$&tread
  meas tran b9 find v(code9) at=$&tread
  meas tran b10 find v(code10) at=$&tread
  meas tran bhit find v(hit) at=$&tread
  meas tran bovf find v(ovf) at=$&tread
  let code = (b0 gt vmid) + 2*(b1 gt vmid) + 4*(b2 gt vmid) + 8*(b3 gt vmid) + 16*(b4 gt vmid)
  let code = code + 32*(b5 gt vmid) + 64*(b6 gt vmid) + 128*(b7 gt vmid) + 256*(b8 gt vmid)
  let code = code + 512*(b9 gt vmid) + 1024*(b10 gt vmid)
  let codes[kread] = code
  let hits[kread] = bhit gt vmid
  let ovfs[kread] = bovf gt vmid
  let kread = kread + 1
end
let code_wake = codes[0]
let code_settled = codes[1]
echo "code_wake = $&code_wake"
echo "code_settled = $&code_settled"
echo "false_edges = $&false_edges"
echo "inp_kick_mv = $&inp_kick_mv"
echo "pbdac_error_mv = $&pbdac_error_mv"
echo "vbp_error_mv = $&vbp_error_mv"
echo "start_shift_ps = $&start_shift_ps"

* A missed or overflowed conversion, or any false edge, counts as full scale.
let valid = hits[0] * hits[1] * (1 - ovfs[0]) * (1 - ovfs[1]) * (false_edges eq 0)
if valid gt 0
  let error_lsb = abs(code_wake - code_settled)
else
  let error_lsb = 1152
end
echo "error_lsb = $&error_lsb"
.endc
.end

* merit-stamp ring bench: DAC and multipath ring from preset, run, freeze and resume at codes 0, 16 and 31
.include spice/ms_bias.sp
.include spice/ms_dac.sp
.include spice/ms_mgro_stage.sp
.include spice/ms_mgro_read.sp
.include spice/ms_starve.sp
.include spice/ms_mgro.sp
.include benches/tb.inc

* A row that names one code sets it with at = {code = N}. The default runs codes 0, 16 and 31.
.param code=-1
.csparam code_arg={code}
.param c=16
.param b0={floor(c/1)-2*floor(c/2)} b1={floor(c/2)-2*floor(c/4)} b2={floor(c/4)-2*floor(c/8)}
+ b3={floor(c/8)-2*floor(c/16)} b4={floor(c/16)-2*floor(c/32)}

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

* READ LEVEL
* A spare node buffer, its input ramped up and down slowly, gives the node level that the logic
* reads as high: the mean of the input at the two output crossings cancels the buffer's delay.
XSPARE VDDB 0 NSPARE QSPARE ms_mgro_read
VSPARE NSPARE 0 PWL(0 0 21n {vdd} 42n 0)

* RING CONTROL
* Preset to 1.0 ns, run from 1.5 ns, freeze from 24 ns to 29 ns, resume to 42 ns
VPRE PRE_S 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)
VPREB PREB_S 0 PWL(0 0 1n 0 1.05n {vdd})
VEN EN_S 0 PWL(0 0 1.5n 0 1.55n {vdd} 24.013n {vdd} 24.063n 0 29.013n 0 29.063n {vdd})
VENB ENB_S 0 PWL(0 {vdd} 1.5n {vdd} 1.55n 0 24.013n 0 24.063n {vdd} 29.013n {vdd} 29.063n 0)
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
set wr_singlescale
set wr_vecnames
option numdgt=7

* CODES
let single = code_arg
if single ge 0
  set codes = ( $&single )
else
  set codes = ( 0 16 31 )
end
foreach code $codes
  alterparam c = $code
  reset
  save v(en) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7) v(xring.n8) i(VDD) v(nspare) v(qspare)
  tran 10p 42n
  wrdata ring_code$code v(en) v(xring.n0) v(xring.n1) v(xring.n2) v(xring.n3) v(xring.n4) v(xring.n5) v(xring.n6) v(xring.n7) v(xring.n8) i(VDD) v(nspare) v(qspare)
  destroy all
end
.endc
.end

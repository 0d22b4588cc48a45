* merit-stamp starve bias loop gain at trim codes 0 and 31
.include spice/ms_bias.sp
.include spice/ms_dac.sp
.include spice/ms_mgro_stage.sp
.include spice/ms_starve.sp
.include spice/ms_mgro.sp
.include benches/tb.inc
.param code=0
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

* RING HELD IN PRESET
* The awake idle state, enabled and preset, in which a conversion starts
XEN EN 0 tb_level level={vdd}
XENB ENB 0 tb_level level=0
XPRE PRE 0 tb_level level={vdd}
XPREB PREB 0 tb_level level=0
CQ0 Q0 0 7f
CQ1 Q1 0 7f
CQ2 Q2 0 7f
CQ3 Q3 0 7f
CQ4 Q4 0 7f
CQ5 Q5 0 7f
CQ6 Q6 0 7f
CQ7 Q7 0 7f
CQ8 Q8 0 7f

* TEST CURRENTS
* AC only, one at a time, into the replica output X and into VBP. The loop stays closed at DC
* and keeps every load, and benches/loop.py takes the loop gain from the 2 x 2 impedance matrix
* of the two nodes.
IX 0 xring.xstarve.x dc 0 ac 1
IB 0 xring.vbp dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xring.xstarve.x) v(xring.xstarve.vref) v(xring.vbp)
foreach value 0 31
  alterparam code=$value
  reset
  op
  let x_mv = 1000 * v(xring.xstarve.x)
  let vref_mv = 1000 * v(xring.xstarve.vref)
  let vbp_mv = 1000 * v(xring.vbp)
  echo "loop op code $value: x $&x_mv vref $&vref_mv vbp $&vbp_mv"
  alter IX ac = 1
  alter IB ac = 0
  ac dec 20 10 10g
  wrdata loop_x_{$value}.txt v(xring.xstarve.x) v(xring.vbp)
  alter IX ac = 0
  alter IB ac = 1
  ac dec 20 10 10g
  wrdata loop_b_{$value}.txt v(xring.xstarve.x) v(xring.vbp)
end
.endc
.end

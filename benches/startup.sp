* merit-stamp starve bias start-up from dead rails and after sleep, trim codes 0 and 31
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
* Both ramp from 0 V over 100 ns, from 10 ns to 110 ns
VDD VDD 0 PWL(0 0 10n 0 110n {vdd})
VDDB VDDB 0 PWL(0 0 10n 0 110n {vdd})

* PU
* Tied to the supply through the ramp, low from 1 us to 4 us, then high to the end at 4.6 us.
* benches/startup.py repeats these times.
VPU PU_S 0 PWL(0 0 10n 0 110n {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
RPU PU_S PU 1k

* PB_DAC REFERENCE
* The bias block on its own supply, as in the ring bench, waking with PU
XIREF IREF 0 VDDB tb_iref
XBIAS VDDB 0 IREF PU NB_PRE NB_CMP PB PUD ms_bias

* TRIM PINS
VT0 T0 0 PWL(0 0 10n 0 110n {b0*vdd})
VT1 T1 0 PWL(0 0 10n 0 110n {b1*vdd})
VT2 T2 0 PWL(0 0 10n 0 110n {b2*vdd})
VT3 T3 0 PWL(0 0 10n 0 110n {b3*vdd})
VT4 T4 0 PWL(0 0 10n 0 110n {b4*vdd})

* CORE
XDAC VDD 0 PB T0 T1 T2 T3 T4 IDAC ms_dac
XRING VDD 0 IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro
CQ0 Q0 0 7f
CQ1 Q1 0 7f
CQ2 Q2 0 7f
CQ3 Q3 0 7f
CQ4 Q4 0 7f
CQ5 Q5 0 7f
CQ6 Q6 0 7f
CQ7 Q7 0 7f
CQ8 Q8 0 7f

* RING CONTROL
* As the logic holds it: preset throughout, enabled while awake
VEN EN_S 0 PWL(0 0 10n 0 110n {vdd} 1u {vdd} 1.001u 0 4u 0 4.001u {vdd})
VENB ENB_S 0 PWL(0 0 1u 0 1.001u {vdd} 4u {vdd} 4.001u 0)
VPRE PRE_S 0 PWL(0 0 10n 0 110n {vdd})
REN EN_S EN 100
RENB ENB_S ENB 100
RPRE PRE_S PRE 100
XPREB PREB 0 tb_level level=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(pu) v(xring.vbp) v(xring.xstarve.x) v(xring.xstarve.vref)
foreach value 0 31
  alterparam code=$value
  reset
  tran 0.2n 4.6u 0 1n
  wrdata startup_{$value}.txt v(vdd) v(pu) v(xring.vbp) v(xring.xstarve.x) v(xring.xstarve.vref)
end
.endc
.end

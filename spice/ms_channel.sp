* merit-stamp analog top: front end, bias, trim DAC and the gated ring
.include ms_mgro.sp

.subckt ms_channel VDD VSS FT VCM VTH IREF PU T0 T1 T2 T3 T4 EN ENB PRE PREB START PUD
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* FRONT END
XCPL FT INP VCM VSS ms_coupling
XPRE VDD VSS INP VTH NB_PRE OP ON ms_preamp
XCMP VDD VSS OP ON NB_CMP PUD START ms_comp

* BIAS
XBIAS VDD VSS IREF PU NB_PRE NB_CMP PB_DAC PUD ms_bias

* TDC CORE
XDAC VDD VSS PB_DAC T0 T1 T2 T3 T4 IDAC ms_dac
XRING VDD VSS IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 ms_mgro

* WIRE LOADS
* Estimated from a floorplan with the front end 150 um from the core: the bias lines cross it.
CINP INP VSS 8f
COP OP VSS 4f
CON ON VSS 4f
CNBP NB_PRE VSS 15f
CNBC NB_CMP VSS 15f
CPBD PB_DAC VSS 30f
CPUD PUD VSS 10f
CIDAC IDAC VSS 10f
.ends

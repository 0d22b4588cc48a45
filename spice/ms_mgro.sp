.subckt ms_mgro VDD VSS IDAC EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* STARVE BIAS
* Each branch carries 5/8 of IDAC, which puts the 2.16 ns period near code 10 at tt and ff_hot
* and near code 31 at ss_cold. XMDP is narrower than a header so that the headers give a
* little more than the footers, because equal rise and fall times need the surplus.
XMDN IDAC IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ 8/5 of a footer
XMCN VBP IDAC VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ one footer
XMDP VBP VBP VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ least phase error at tt that still trims ss_cold

* RING
* Stage k takes nodes k-1, k-3 and k-5. The preset pattern is 110101010 (fine code 0).
XS0 VDD VSS N8 N6 N4 EN ENB VSS PREB IDAC VBP N0 ms_mgro_stage
XS1 VDD VSS N0 N7 N5 EN ENB VSS PREB IDAC VBP N1 ms_mgro_stage
XS2 VDD VSS N1 N8 N6 EN ENB PRE VDD IDAC VBP N2 ms_mgro_stage
XS3 VDD VSS N2 N0 N7 EN ENB VSS PREB IDAC VBP N3 ms_mgro_stage
XS4 VDD VSS N3 N1 N8 EN ENB PRE VDD IDAC VBP N4 ms_mgro_stage
XS5 VDD VSS N4 N2 N0 EN ENB VSS PREB IDAC VBP N5 ms_mgro_stage
XS6 VDD VSS N5 N3 N1 EN ENB PRE VDD IDAC VBP N6 ms_mgro_stage
XS7 VDD VSS N6 N4 N2 EN ENB VSS PREB IDAC VBP N7 ms_mgro_stage
XS8 VDD VSS N7 N5 N3 EN ENB PRE VDD IDAC VBP N8 ms_mgro_stage

* NODE BUFFERS
XMB0N M0 N0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB0P M0 N0 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0N Q0 M0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0P Q0 M0 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB1N M1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB1P M1 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1N Q1 M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1P Q1 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB2N M2 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB2P M2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2N Q2 M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2P Q2 M2 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB3N M3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB3P M3 N3 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3N Q3 M3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3P Q3 M3 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB4N M4 N4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB4P M4 N4 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4N Q4 M4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4P Q4 M4 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB5N M5 N5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB5P M5 N5 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO5N Q5 M5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO5P Q5 M5 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB6N M6 N6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB6P M6 N6 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO6N Q6 M6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO6P Q6 M6 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB7N M7 N7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB7P M7 N7 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO7N Q7 M7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO7P Q7 M7 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMB8N M8 N8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMB8P M8 N8 VDD VDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO8N Q8 M8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO8P Q8 M8 VDD VDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* ESTIMATED WIRE
* Ring nodes are routed along the row and back, so every node gets the same length
CWN0 N0 VSS 5f
CWN1 N1 VSS 5f
CWN2 N2 VSS 5f
CWN3 N3 VSS 5f
CWN4 N4 VSS 5f
CWN5 N5 VSS 5f
CWN6 N6 VSS 5f
CWN7 N7 VSS 5f
CWN8 N8 VSS 5f
CWM0 M0 VSS 0.5f
CWM1 M1 VSS 0.5f
CWM2 M2 VSS 0.5f
CWM3 M3 VSS 0.5f
CWM4 M4 VSS 0.5f
CWM5 M5 VSS 0.5f
CWM6 M6 VSS 0.5f
CWM7 M7 VSS 0.5f
CWM8 M8 VSS 0.5f
CWBN IDAC VSS 10f
CWBP VBP VSS 10f
.ends

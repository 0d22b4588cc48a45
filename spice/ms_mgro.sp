.subckt ms_mgro VDD VSS IDAC PU EN ENB PRE PREB Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8

* STARVE BIAS
* IDAC diode and the replica loop that sets VBP
XSTARVE VDD VSS IDAC PU VBP ms_starve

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
* The logic reads the frozen nodes through these, so their trip points set the state edges.
XMB0N M0 N0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB0P M0 N0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO0N Q0 M0 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO0P Q0 M0 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB1N M1 N1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB1P M1 N1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO1N Q1 M1 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO1P Q1 M1 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB2N M2 N2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB2P M2 N2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO2N Q2 M2 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO2P Q2 M2 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB3N M3 N3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB3P M3 N3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO3N Q3 M3 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO3P Q3 M3 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB4N M4 N4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB4P M4 N4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO4N Q4 M4 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO4P Q4 M4 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB5N M5 N5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB5P M5 N5 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO5N Q5 M5 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO5P Q5 M5 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB6N M6 N6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB6P M6 N6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO6N Q6 M6 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO6P Q6 M6 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB7N M7 N7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB7P M7 N7 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO7N Q7 M7 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO7P Q7 M7 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMB8N M8 N8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMB8P M8 N8 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMO8N Q8 M8 VSS VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMO8P Q8 M8 VDD VDD sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ESTIMATED WIRE
* From the first drawing of the folded loop placement (layout/node_wire.py on the extracted
* core): each node's capacitance to the rails and to the stage's own lines goes to VSS, and
* its coupling to every other ring node stays between the two nodes.
CWN0 N0 VSS 15.39f
CWN1 N1 VSS 15.91f
CWN2 N2 VSS 15.64f
CWN3 N3 VSS 15.44f
CWN4 N4 VSS 15.44f
CWN5 N5 VSS 15.64f
CWN6 N6 VSS 15.37f
CWN7 N7 VSS 15.68f
CWN8 N8 VSS 16.41f
CC01 N0 N1 0.15f
CC02 N0 N2 3.24f
CC03 N0 N3 0.34f
CC04 N0 N4 0.74f
CC05 N0 N5 0.74f
CC06 N0 N6 0.34f
CC07 N0 N7 3.24f
CC08 N0 N8 0.16f
CC12 N1 N2 0.25f
CC13 N1 N3 3.45f
CC14 N1 N4 0.34f
CC15 N1 N5 0.79f
CC16 N1 N6 0.55f
CC17 N1 N7 0.30f
CC18 N1 N8 2.92f
CC23 N2 N3 0.15f
CC24 N2 N4 3.57f
CC25 N2 N5 0.34f
CC26 N2 N6 0.81f
CC27 N2 N7 0.74f
CC28 N2 N8 0.23f
CC34 N3 N4 0.25f
CC35 N3 N5 3.11f
CC36 N3 N6 0.34f
CC37 N3 N7 0.84f
CC38 N3 N8 0.55f
CC45 N4 N5 0.15f
CC46 N4 N6 3.43f
CC47 N4 N7 0.34f
CC48 N4 N8 0.57f
CC56 N5 N6 0.26f
CC57 N5 N7 3.05f
CC58 N5 N8 0.34f
CC67 N6 N7 0.15f
CC68 N6 N8 3.65f
CC78 N7 N8 0.25f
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

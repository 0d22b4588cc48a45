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
XR0 VDD VSS N0 Q0 ms_mgro_read
XR1 VDD VSS N1 Q1 ms_mgro_read
XR2 VDD VSS N2 Q2 ms_mgro_read
XR3 VDD VSS N3 Q3 ms_mgro_read
XR4 VDD VSS N4 Q4 ms_mgro_read
XR5 VDD VSS N5 Q5 ms_mgro_read
XR6 VDD VSS N6 Q6 ms_mgro_read
XR7 VDD VSS N7 Q7 ms_mgro_read
XR8 VDD VSS N8 Q8 ms_mgro_read

* ESTIMATED WIRE
* From the drawn core in its folded loop placement (layout/node_wire.py on the extracted core):
* each node's capacitance to the rails and to the stage's own lines goes to VSS, and its coupling
* to every other ring node stays between the two nodes. IDAC and VBP run the width of the core.
CWN0 N0 VSS 17.40f
CWN1 N1 VSS 18.03f
CWN2 N2 VSS 17.51f
CWN3 N3 VSS 17.37f
CWN4 N4 VSS 17.26f
CWN5 N5 VSS 17.64f
CWN6 N6 VSS 17.19f
CWN7 N7 VSS 17.71f
CWN8 N8 VSS 18.11f
CC01 N0 N1 0.10f
CC02 N0 N2 3.96f
CC03 N0 N3 0.25f
CC04 N0 N4 1.10f
CC05 N0 N5 1.09f
CC06 N0 N6 0.25f
CC07 N0 N7 3.96f
CC08 N0 N8 0.11f
CC12 N1 N2 0.15f
CC13 N1 N3 4.25f
CC14 N1 N4 0.21f
CC15 N1 N5 1.21f
CC16 N1 N6 0.89f
CC17 N1 N7 0.23f
CC18 N1 N8 3.46f
CC23 N2 N3 0.10f
CC24 N2 N4 4.38f
CC25 N2 N5 0.25f
CC26 N2 N6 0.99f
CC27 N2 N7 1.09f
CC28 N2 N8 0.15f
CC34 N3 N4 0.15f
CC35 N3 N5 3.81f
CC36 N3 N6 0.21f
CC37 N3 N7 1.22f
CC38 N3 N8 0.89f
CC45 N4 N5 0.10f
CC46 N4 N6 4.22f
CC47 N4 N7 0.25f
CC48 N4 N8 0.86f
CC56 N5 N6 0.15f
CC57 N5 N7 3.75f
CC58 N5 N8 0.21f
CC67 N6 N7 0.10f
CC68 N6 N8 4.30f
CC78 N7 N8 0.15f
CWBN IDAC VSS 128f
CWBP VBP VSS 92f
.ends

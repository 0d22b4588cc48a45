.subckt ms_mgro_stage VDD VSS A B C EN ENB PRE PREB VBN VBP Y

* ENABLE
* Next to Y, so that EN low cuts Y from the branch nodes, which go on moving after the freeze.
* The two enables switch off with nearly equal charge, so a node frozen mid-swing keeps its level.
XMPE Y ENB pu VDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58      $ twice XMNE, so that both enables drop the same charge on Y
XMNE Y EN pd VSS sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58        $ enables of W 8 and 3 lifted frozen nodes 130 mV

* ONE STARVED BRANCH PER INPUT
* Each input has its own header and footer, so pu and pd follow the net current of the majority.
* The headers are lvt, so that a header still has headroom at 1.62 V with its switches in series.
* VBP comes from the replica loop of ms_starve, which sets the header current to the footer's.
XMHA hA VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58   $ VBP near 0.5 V at ss, 1.62 V, code 31
XMPA pu A hA VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58          $ light gate, three per node
XMNA pd A fA VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFA fA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98   $ 0.8 of IDAC
XMHB hB VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPB pu B hB VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNB pd B fB VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFB fB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98
XMHC hC VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt W=14 L=0.5 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMPC pu C hC VDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNC pd C fC VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMFC fC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=3.2 L=0.5 ad=0.928 as=0.928 pd=6.98 ps=6.98

* PRESET
* PRE drives the pull-down and PREB the pull-up. The ring ties the unused one to its off rail as a dummy.
* The ring stays enabled while preset, so each device must overpower three starved branches.
XMPP Y PREB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ holds the node near its rail against three branches
XMNP Y PRE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ same, with the NMOS mobility

* ESTIMATED WIRE
CWPU pu VSS 0.5f
CWPD pd VSS 0.3f
CWHA hA VSS 0.2f
CWHB hB VSS 0.2f
CWHC hC VSS 0.2f
CWFA fA VSS 0.2f
CWFB fB VSS 0.2f
CWFC fC VSS 0.2f
.ends

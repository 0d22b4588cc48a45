.subckt ms_mgro_stage VDD VSS A B C EN ENB PRE PREB VBN VBP Y

* ENABLE
* Next to Y, so that EN low cuts Y from the branch nodes, which go on moving after the freeze.
* With the enable at the rail side they kept feeding Y, and the ring ran on for up to 2 LSB.
XMPE Y ENB pu VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ as before, so ENB carries the same load
XMNE Y EN pd VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ as before, so EN carries the same load

* ONE STARVED BRANCH PER INPUT
* Each input has its own header and footer, so pu and pd follow the net current of the majority.
* Sources stay narrow because their drains share charge with pu and pd when an input switches.
XMHA hA VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ gm/ID 5 at tt, code 12
XMPA pu A hA VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNA pd A fA VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFA fA VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ gm/ID 6.5 at tt, code 12
XMHB hB VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ gm/ID 5 at tt, code 12
XMPB pu B hB VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNB pd B fB VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFB fB VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ gm/ID 6.5 at tt, code 12
XMHC hC VBP VDD VDD sky130_fd_pr__pfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58   $ gm/ID 5 at tt, code 12
XMPC pu C hC VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNC pd C fC VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFC fC VBN VSS VSS sky130_fd_pr__nfet_01v8 W=2.5 L=0.5 ad=0.725 as=0.725 pd=5.58 ps=5.58   $ gm/ID 6.5 at tt, code 12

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

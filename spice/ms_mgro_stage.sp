.subckt ms_mgro_stage VDD VSS A B C EN ENB PRE PREB VBN VBP Y

* ENABLE
* Shared by the three branches, so EN low leaves Y floating on its own charge
XMPE pe ENB VDD VDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ under 30 mV at 3 x the largest branch current
XMNE ne EN VSS VSS sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ same drop as XMPE

* ONE STARVED BRANCH PER INPUT
* Each input has its own header and footer, so Y moves with the net current of the majority.
* Sources stay narrow because their drains share charge with Y when an input switches.
XMHA hA VBP pe VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror of the 3.6 um PMOS diode, sized for equal rise and fall
XMPA Y A hA VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNA Y A fA VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFA fA VBN ne VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IDAC / 2 from the 4 um diode
XMHB hB VBP pe VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror of the 3.6 um PMOS diode, sized for equal rise and fall
XMPB Y B hB VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNB Y B fB VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFB fB VBN ne VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IDAC / 2 from the 4 um diode
XMHC hC VBP pe VDD sky130_fd_pr__pfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58   $ mirror of the 3.6 um PMOS diode, sized for equal rise and fall
XMPC Y C hC VDD sky130_fd_pr__pfet_01v8_lvt W=1.5 L=0.35 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ lvt for headroom at 1.62 V, trip near VDD/2
XMNC Y C fC VSS sky130_fd_pr__nfet_01v8_lvt W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26   $ matched to XMP for a mid-rail trip
XMFC fC VBN ne VSS sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ IDAC / 2 from the 4 um diode

* PRESET
* PRE drives the pull-down and PREB the pull-up. The ring ties the unused one to its off rail as a dummy.
* The ring stays enabled while preset, so each device must overpower three starved branches.
XMPP Y PREB VDD VDD sky130_fd_pr__pfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ holds the node within 0.1 V against 3 x IDAC/2
XMNP Y PRE VSS VSS sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58   $ same, with the NMOS mobility

* ESTIMATED WIRE
CWPE pe VSS 0.5f
CWNE ne VSS 0.3f
CWHA hA VSS 0.2f
CWHB hB VSS 0.2f
CWHC hC VSS 0.2f
CWFA fA VSS 0.2f
CWFB fB VSS 0.2f
CWFC fC VSS 0.2f
.ends

.subckt ms_coupling FT INP VCM VSS

* COUPLING CAPACITOR
* Four 0.5 pF plates keep each side under the 20 um capm limit. The bottom plate (c1, met3) faces FT.
XC1 INP FT sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66   $ Cc = 2 pF in total
XC2 INP FT sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC3 INP FT sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66
XC4 INP FT sky130_fd_pr__cap_mim_m3_1 W=15.66 L=15.66

* The kit's MIM model has no bottom-plate term, so met3 to substrate is added from the
* kit's extraction rules (area and fringe of four 17.7 um plates).
CBOTTOM FT VSS 36f

* BIAS RESISTOR
XRB INP VCM VSS sky130_fd_pr__res_high_po W=0.35 L=15.1   $ 15 kohm, RbCc = 30 ns

* WIRE
CWIRE INP VSS 5f                                         $ top plate to the preamp gate
.ends

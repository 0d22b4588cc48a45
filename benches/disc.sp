merit-stamp discriminator delay at 20 mV overdrive
.include benches/tb.inc

* INP rests at vcm and the step lifts it from 50 mV below the threshold to 20 mV above it.
.param vcm=1.1 threshold=50m overdrive=20m t_step=200n
* INP sees 0.973 of the FT step (Cc against the preamp gate and wiring), and FT carries 40.1 pF.
.param ft_step={(threshold+overdrive)/0.973}

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}
XIREF IREF 0 VDD tb_iref
XPU PU 0 tb_level level={vdd}
XVCM VCM 0 tb_level level={vcm}
XVTH VTH 0 tb_level level={vcm+threshold}

* FAST TERMINAL STEP
* A 200 ps triangle of current lifts the 40 pF by ft_step and leaves it there.
XFT FT 0 tb_ft
ISTEP 0 FT PWL(0 0 {t_step} 0 {t_step+100p} {ft_step*40.1p/100p} {t_step+200p} 0)

* FRONT END
XCPL FT INP VCM 0 ms_coupling
XBIAS VDD 0 IREF PU NB_PRE NB_CMP PB_DAC PUD ms_bias
XPRE VDD 0 INP VTH NB_PRE OP ON ms_preamp
XCMP VDD 0 OP ON NB_CMP PUD START ms_comp
CDAC PB_DAC 0 1p           $ DAC gates
CSTART START 0 7f          $ sky130_fd_sc_hd__buf_1 input and wire

.control
set num_threads=1

* HEADROOM AT THE QUIESCENT POINT
* Devices meant to be in saturation at rest. The comparator's off side and output devices are left
* out, and the DAC branch sink is printed on its own.
op
let headroom = 10
foreach device xpre.xm1.msky130_fd_pr__nfet_01v8 xpre.xm2.msky130_fd_pr__nfet_01v8 xpre.xm3.msky130_fd_pr__nfet_01v8 xpre.xm4.msky130_fd_pr__pfet_01v8_lvt xpre.xm5.msky130_fd_pr__pfet_01v8_lvt xpre.xm6.msky130_fd_pr__pfet_01v8 xpre.xm7.msky130_fd_pr__pfet_01v8 xpre.xm8.msky130_fd_pr__pfet_01v8 xpre.xm9.msky130_fd_pr__nfet_01v8 xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt xcmp.xm3.msky130_fd_pr__nfet_01v8 xcmp.xm4.msky130_fd_pr__pfet_01v8_lvt xbias.xm3.msky130_fd_pr__pfet_01v8 xbias.xm7.msky130_fd_pr__pfet_01v8 xbias.xm8.msky130_fd_pr__nfet_01v8 xbias.xm9.msky130_fd_pr__pfet_01v8 xbias.xm10.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = headroom * 1e3
let dac_branch_headroom_mv = (abs(@m.xbias.xm15.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xbias.xm15.msky130_fd_pr__nfet_01v8[vdsat])) * 1e3
let preamp_cm = (v(OP) + v(ON)) / 2
echo "headroom_mv = $&headroom_mv"
echo "dac_branch_headroom_mv = $&dac_branch_headroom_mv"
echo "preamp_cm = $&preamp_cm"

* STEP
save v(INP) v(VTH) v(START) v(HALF)
tran 5p 204n
meas tran t_cross when v(INP)=v(VTH) rise=1 from=199n
meas tran t_start when v(START)=v(HALF) rise=1 from=199n
meas tran inp_peak max v(INP) from=199n to=204n
meas tran vth_rest find v(VTH) at=199n
let delay_ns = (t_start - t_cross) * 1e9
let overdrive_mv = (inp_peak - vth_rest) * 1e3

echo "delay_ns = $&delay_ns"
echo "overdrive_mv = $&overdrive_mv"
.endc
.end

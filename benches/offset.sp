merit-stamp discriminator offset
.include benches/tb.inc

* VTH climbs from vcm - span to vcm + span and returns, 2 us each way. START falls on the way up
* and rises on the way down, and the mean of the two trip points cancels the comparator delay.
.param vcm=1.1 span=30m center=0 t_ramp=2u
.param low={vcm+center-span} high={vcm+center+span}

* SUPPLY AND REFERENCES
VDD VDD 0 {vdd}
VHALF HALF 0 {vdd/2}
XIREF IREF 0 VDD tb_iref
XPU PU 0 tb_level level={vdd}
XVCM VCM 0 tb_level level={vcm}
VSWEEP SWEEP 0 DC {vcm+50m} PWL(0 {low} 100n {low} {100n+t_ramp} {high} {100n+2*t_ramp} {low} {200n+2*t_ramp} {low})
RSWEEP SWEEP VTH 1k        $ same source impedance as tb_level

* FAST TERMINAL AT REST
XFT FT 0 tb_ft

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
* The operating point takes VSWEEP's DC value, the rest level of disc with START low.
op
let headroom = 10
foreach device xpre.xm1.msky130_fd_pr__nfet_01v8 xpre.xm2.msky130_fd_pr__nfet_01v8 xpre.xm3.msky130_fd_pr__nfet_01v8 xpre.xm4.msky130_fd_pr__pfet_01v8_lvt xpre.xm5.msky130_fd_pr__pfet_01v8_lvt xpre.xm6.msky130_fd_pr__pfet_01v8 xpre.xm7.msky130_fd_pr__pfet_01v8 xpre.xm8.msky130_fd_pr__pfet_01v8 xpre.xm9.msky130_fd_pr__nfet_01v8 xcmp.xm2.msky130_fd_pr__nfet_01v8_lvt xcmp.xm3.msky130_fd_pr__nfet_01v8 xcmp.xm4.msky130_fd_pr__pfet_01v8_lvt xbias.xm3.msky130_fd_pr__pfet_01v8 xbias.xm7.msky130_fd_pr__pfet_01v8 xbias.xm8.msky130_fd_pr__nfet_01v8 xbias.xm9.msky130_fd_pr__pfet_01v8 xbias.xm10.msky130_fd_pr__nfet_01v8
  let margin = abs(@m.{$device}[vds]) - abs(@m.{$device}[vdsat])
  if margin < headroom
    let headroom = margin
  end
end
let headroom_mv = headroom * 1e3
echo "headroom_mv = $&headroom_mv"

* SWEEP
save v(START) v(HALF) v(VTH) v(VCM)
tran 1n 4.2u 0 2n

* TRIP POINTS
* A plain search over the samples, so that a sweep with no trip prints nan rather than failing a meas.
let level = v(START) - v(HALF)
let threshold = v(VTH) - v(VCM)
let turn = 100n + 2u
let points = length(level)
let found_up = 0
let found_down = 0
let k = 1
while k < points
  if time[k] < turn
    if found_up = 0
      if level[k-1] > 0
        if level[k] <= 0
          let share = level[k-1] / (level[k-1] - level[k])
          let trip_up = threshold[k-1] + share * (threshold[k] - threshold[k-1])
          let found_up = 1
        end
      end
    end
  else
    if found_down = 0
      if level[k-1] < 0
        if level[k] >= 0
          let share = level[k-1] / (level[k-1] - level[k])
          let trip_down = threshold[k-1] + share * (threshold[k] - threshold[k-1])
          let found_down = 1
        end
      end
    end
  end
  let k = k + 1
end

if found_up * found_down = 1
  let offset_mv = (trip_up + trip_down) / 2 * 1e3
  let hysteresis_mv = (trip_up - trip_down) * 1e3
  echo "offset_mv = $&offset_mv"
  echo "hysteresis_mv = $&hysteresis_mv"
else
  echo "offset_mv = nan"
end
.endc
.end

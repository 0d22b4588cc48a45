merit-stamp low pulses on PU against the bias-ready signal
.include benches/tb.inc
.include spice/ms_mgro.sp

.param vcm=1.1 vth_offset=30m
* Nominal trim code, the trim bench's code at tt (120.11 ps free-running at code 14, schematic)
.param code=14
.csparam vmid={vdd/2}

* SUPPLY AND PINS
VDD vdd 0 {vdd}
XIREF iref 0 vdd tb_iref
XVCM vcm 0 tb_level level={vcm}
XVTH vth 0 tb_level level={vcm+vth_offset}
XFT ft 0 tb_ft

* PU
* Power-up at 5 ns, then one low pulse every 250 ns from 500 ns, 0.2 to 20 ns wide between the
* 50% points of its 100 ps edges. The widths are repeated in the control block.
VPU pun 0 PWL(0 0 5n 0 5.1n {vdd}
+ 500n {vdd} 500.1n 0 500.2n 0 500.3n {vdd}
+ 750n {vdd} 750.1n 0 750.5n 0 750.6n {vdd}
+ 1000n {vdd} 1000.1n 0 1001n 0 1001.1n {vdd}
+ 1250n {vdd} 1250.1n 0 1251.5n 0 1251.6n {vdd}
+ 1500n {vdd} 1500.1n 0 1502n 0 1502.1n {vdd}
+ 1750n {vdd} 1750.1n 0 1753n 0 1753.1n {vdd}
+ 2000n {vdd} 2000.1n 0 2004n 0 2004.1n {vdd}
+ 2250n {vdd} 2250.1n 0 2255n 0 2255.1n {vdd}
+ 2500n {vdd} 2500.1n 0 2506n 0 2506.1n {vdd}
+ 2750n {vdd} 2750.1n 0 2757n 0 2757.1n {vdd}
+ 3000n {vdd} 3000.1n 0 3008n 0 3008.1n {vdd}
+ 3250n {vdd} 3250.1n 0 3260n 0 3260.1n {vdd}
+ 3500n {vdd} 3500.1n 0 3514n 0 3514.1n {vdd}
+ 3750n {vdd} 3750.1n 0 3770n 0 3770.1n {vdd})
RPU pun pu 1k

* TRIM PINS
XT0 t0 0 tb_level level={vdd*(floor(code/1)-2*floor(code/2))}
XT1 t1 0 tb_level level={vdd*(floor(code/2)-2*floor(code/4))}
XT2 t2 0 tb_level level={vdd*(floor(code/4)-2*floor(code/8))}
XT3 t3 0 tb_level level={vdd*(floor(code/8)-2*floor(code/16))}
XT4 t4 0 tb_level level={vdd*(floor(code/16)-2*floor(code/32))}

* RING HELD IN PRESET
* The awake idle state: enabled and preset, as the logic holds it between conversions
XEN en 0 tb_level level={vdd}
XENB enb 0 tb_level level=0
XPRE pre 0 tb_level level={vdd}
XPREB preb 0 tb_level level=0

* CHANNEL
* The cells of ms_channel, with its wire loads, so that PB_DAC is reachable for the probe
XCPL ft inp vcm 0 ms_coupling
XAMP vdd 0 inp vth nb_pre op on ms_preamp
XCMP vdd 0 op on nb_cmp pud start ms_comp
XBIAS vdd 0 iref pu nb_pre nb_cmp pb_dac pud ms_bias
XDAC vdd 0 pb_dac t0 t1 t2 t3 t4 idac ms_dac
XRING vdd 0 idac pu en enb pre preb q0 q1 q2 q3 q4 q5 q6 q7 q8 ms_mgro
CINP inp 0 8f
COP op 0 4f
CON on 0 4f
CNBP nb_pre 0 15f
CNBC nb_cmp 0 15f
CPBD pb_dac 0 30f
CIDAC idac 0 10f
CPUD pud 0 12f          $ wire and one logic input
CSTART start 0 7f
CQ0 q0 0 7f
CQ1 q1 0 7f
CQ2 q2 0 7f
CQ3 q3 0 7f
CQ4 q4 0 7f
CQ5 q5 0 7f
CQ6 q6 0 7f
CQ7 q7 0 7f
CQ8 q8 0 7f

* DAC PROBE
* One more DAC unit on PB_DAC, into a held drain, reads the unit current of the DAC.
XPROBE dprobe pb_dac vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1.6 ad=0.696 as=0.696 pd=5.38 ps=5.38
VPROBE dprobe 0 {vdd/2}

* KLU solver, faster here than the default sparse one at the same tolerances
.option klu

.control
set num_threads=1
save v(pu) v(pud) v(nb_pre) v(nb_cmp) i(vprobe)
tran 0.1n 4u

compose widths values 0.2n 0.5n 1n 1.5n 2n 3n 4n 5n 6n 7n 8n 10n 14n 20n
let npulse = length(widths)
let tfirst = 500n
let spacing = 250n
let tref = 480n
let tend = time[length(time)-1]
let complete = tend ge 3.99u

* SETTLED REFERENCE
* Taken just before the first pulse, long after the first power-up
meas tran nbpre_ref find v(nb_pre) at=480n
meas tran nbcmp_ref find v(nb_cmp) at=480n
meas tran iprobe_ref find i(vprobe) at=480n
let references = (nbpre_ref gt 0.1) * (nbcmp_ref gt 0.1) * (abs(iprobe_ref) gt 0.1u)

* PUD HIGH BEFORE EVERY PULSE
* A PUD that never rose would never be high on a bad bias, so its return is required.
let pud_returns = 0
let index = 0
while index le npulse
  let before = (time gt tfirst + index * spacing - 40n) * (time lt tfirst + index * spacing - 20n)
  if vecmin(v(pud) * before + 4 * vmid * (1 - before)) gt vmid
    let pud_returns = pud_returns + 1
  end
  let index = index + 1
end

* FIRST POWER-UP
let pud_wait = integ((v(pud) lt vmid) * (time gt 5.05n) * (time lt tref))
let pud_delay_ns = pud_wait[length(pud_wait)-1] * 1e9
echo "pud_delay_ns = $&pud_delay_ns"

* BIAS OFF WHILE PUD IS HIGH
let error_pre = abs(v(nb_pre) / nbpre_ref - 1)
let error_cmp = abs(v(nb_cmp) / nbcmp_ref - 1)
let error_dac = abs(i(vprobe) / iprobe_ref - 1)
let off = (error_pre gt 0.01) + (error_cmp gt 0.01) + (error_dac gt 0.01)
let unsettled = (off gt 0) * (v(pud) gt vmid) * (time gt tref)
let unsettled_time = integ(unsettled)

* EACH PULSE
* Checks that the pulse reached the pin at its width, and reports how PUD and the bias answered.
let pulses_seen = 0
let index = 0
while index lt npulse
  let start = tfirst + index * spacing
  let window = (time gt start - 10n) * (time lt start + spacing - 20n)
  let pu_low = integ((v(pu) lt vmid) * window)
  let pud_low = integ((v(pud) lt vmid) * window)
  let width_pu = pu_low[length(pu_low)-1]
  let width_pud = pud_low[length(pud_low)-1]
  let worst_pre = vecmax(window * error_pre)
  let worst_dac = vecmax(window * error_dac)
  if abs(width_pu - widths[index]) lt (50p + 0.1 * widths[index])
    let pulses_seen = pulses_seen + 1
  end
  let show_pu = width_pu * 1e9
  let show_pud = width_pud * 1e9
  let show_pre = worst_pre * 100
  let show_dac = worst_dac * 100
  echo "PU low $&show_pu ns: PUD low $&show_pud ns, NB_PRE off by up to $&show_pre %, DAC by $&show_dac %"
  let index = index + 1
end

if complete * references * (pulses_seen eq npulse) * (pud_returns eq npulse + 1)
  let pud_unsettled_ns = unsettled_time[length(unsettled_time)-1] * 1e9
  echo "pud_unsettled_ns = $&pud_unsettled_ns"
else
  echo "pulses seen $&pulses_seen of $&npulse, PUD high before $&pud_returns of them and at the end"
  echo "pud_unsettled_ns = nan"
end
.endc
.end

# Design notes

Failures met while building the first cut, with their cause and fix. Figures are from schematic
runs at the corner named.

## Front end
- **VCM of 0.9 V left the preamp tail no headroom at ss_cold.** The NMOS pair's sources sat too low
  for the tail to stay saturated. The sizing script finds a working window of 0.99 to 1.44 V at every
  corner, and the benches rest INP at 1.1 V.
- **The comparator output did not fall low enough for a plain inverter at ff_hot.** CO only falls to
  about 0.85 V there. The first buffer stage now has an LVT pull-up, so it trips near VDD - |VTP|, and
  the OTA mirror is LVT as well.
- **Clamping CO to VSS drew 383 uA in sleep.** Current ran through the pair, whose gates sit at VDD
  while the preamp is off. The OTA polarity was reversed so that CO falls when INP rises, and the
  clamp holds CO at VDD with a PMOS. START still rises with INP, through three inverters.
- **Buffer leakage was 435 nA at ff_hot, 70 C.** LVT PMOS at L = 0.35 leaks about 280 nA/um. The
  buffer devices were lengthened to L = 0.5 and 0.35, which brings the comparator to 3 nA.
- **The offset bench read its headroom in the START-high state**, where the comparator tail has only
  13 mV. The sweep source now carries the disc rest level as its DC value.
- **First discriminator delay was 1.62 ns at tt**, mostly the load of an L = 1 gate on CO. After
  resizing it is 1.29 ns.
- **The discriminator delay grows with the threshold.** The delay row is measured at the disc
  bench's 50 mV threshold, and at thresholds well above the benches' 30 and 50 mV the delay at
  20 mV overdrive passes 2 ns, so a tile that sets a large threshold misses the row. Not fixed,
  and no bench sweeps the threshold.
- **The PB_DAC diode of four pfet_01v8 W = 2 L = 1 could not carry 100 uA at ss_cold.** It needs
  about 1.66 V of VSG, so the sink below it fell into triode and the branch carried 68 uA. The diode
  is now 60 copies of the DAC unit, so that every DAC unit mirrors 100 uA / 60 at its own current
  density.

## Ring and DAC
- **Starving devices too small for 1.62 V.** With a 2 um header and 1 um footer, ss_cold ran 72%
  slower than tt at the same current, beyond the trim range. Widening them (24.5 / 6.5 um at
  L = 0.5, from the gm/ID rule) fixed it.
- **Shared starving turned mixed inputs into a tug of war.** With one header and one footer per
  stage, disagreeing inputs made both current sources conduct the same current, and the node sat
  at mid-rail. At ff_hot, 70 C the whole ring stalled near 0.99 V at the tt code.
- **A series PMOS switch at the DAC output** needed about 1 V on its source with the body at VDD and
  pushed the units out of saturation at ss_cold. An NMOS switch was worse at 1.62 V. Each group's
  gate line is now passed from PB or pulled to VDD, so no switch sits in the output path.
- **The trim temperature was ignored.** An `option temp` given before `reset` was undone by the
  deck's `.temp`, so the drift bench trimmed at the row's temperature and printed 0%. The
  temperature is now set after `reset`.

## Benches
- **`>` and `<` in ngspice control lines are redirections.** `let x = (a > b)` wrote a file named
  after the right-hand side. The decks use `gt`, `lt` and `eq`.
- **A second `meas` after a failed one crashed ngspice 45** (`munmap_chunk(): invalid pointer`).
  Every measure in the readout is now set up so that it cannot fail: edges are searched from a
  start time with no end, and a window with no FT pulse is told by the edge falling after its STOP.
- **The channel deck took 36 ms a timepoint.** It has 2869 equations, and the first deck used a
  20 ps output step, which also capped the time step in idle stretches. A 2 ns output step lets the
  idle windows run at large steps, while the ring sets its own small ones.

## Ring, second cut
- **Wide starving sources broke the mode.** 10 um headers sped the ring up by half and made it
  leave the fundamental mode at tt, because their drains dump charge onto the node when an input
  switches. The per-input sources are kept narrow (4 / 2 um).
- **Rise and fall balance sets the phase error.** A 20% header-to-footer current imbalance moves
  the worst phase width by about 40%, because every node's duty error shifts the nine falling
  edges against the nine rising ones. The PMOS diode width balances tt only, and ss_cold and
  ff_hot show 20% to 35% phase error at their trimmed codes.
- **The current source on the output side** removed the charge sharing but tripled the period, so
  the usual order was kept.
- **The sizing script assumed an ideal IDAC.** The real bias and DAC give less current at ss_cold,
  so the script predicted code 6.5 where the transistors need code 20.

## Ring freeze
We sweep the freeze across one ring period with `make ring-sweep` (benches/ring_sweep.py). The
deck holds the bias, the DAC at one trim code and the ring, with EN, ENB, PRE and PREB driven by
buf_2 cells from 50 ps edges and two buf_1 inputs on each Q, as in the channel. One transient
runs 72 cycles: preset with the ring enabled, run for 3 periods + k x LSB/4 (k = 0 to 71), freeze,
hold 10 ns (the STOP high phase), read Q8..Q0 against VDD/2. The script decodes each read with
the nearest-state rule of rtl/ms_decode.sv, counts the steps of each fine code as its width and
reports how far the ring nodes move between EN mid-rail + 50 ps and the read. The result is
written to build/ring_sweep/CORNER_codeCODE.txt. Against a 10 ps time step the 50 ps step moved
the Q0 edges by under 10 ps over three periods and gave the same codes (4 cycles, tt, old stage).

- **The freeze was soft, so the ring ran on after EN fell.** With the enable devices at the rail
  side, EN low left the input devices conducting between Y and the floating branch nodes (pe, ne,
  hA to fC), and those kept feeding Y. Every node drifted 0.5 V towards mid-rail during the hold,
  and states entered by one edge direction never held: only even fine codes were read.
  The enable devices now sit next to Y (Y, enable, inputs, starving sources, rail), so EN low cuts
  Y from the branch nodes.
- **Moving the enable slowed the ring.** Its source and drain junctions now sit on Y and on the
  switched input drains, and the ring ran at 2.58 ns at code 15 (the sweep deck over 4 cycles, tt, schematic). The branch current was
  raised from IDAC / 2 to 5/8 of IDAC (footers 2.5 um, headers 5 um from the gm/ID rule, XMCN
  2.5 um) and XMDP widened to 4 um, which brings the tt code to 10.
- **XMDP trades tt balance against the ss_cold range.** With the enable in the pull-up path, the
  standard PMOS enable has its source at the input drain rather than VDD, and at ss_cold (1.62 V)
  it has little overdrive left. ss_cold now needs code 31, the top of the range. XMDP = 4.4 um
  gives tt states within 4% but ss_cold no longer reaches 2.16 ns (a hand-run 40 ns ring deck,
  tt and ss_cold, schematic), so 4 um was kept.
  sizing/ring.py now picks the diode by that rule, but its ideal IDAC gives more current at
  ss_cold than the bias and DAC do, so it may choose 4.4 um.

| Run (schematic, tt) | Stage | Code | Fine widths | DNL | Node movement | Off-table reads | Backward steps |
|---|---|---|---|---|---|---|---|
| `make ring-sweep RING_CODE=15` | rail-side enable | 15 | 0 to 3.25 LSB, odd codes 0 | -1.00 to +2.25 LSB | 500 to 551 mV | 35 of 72 | 9 |
| `make ring-sweep RING_CODE=10` | enable next to Y | 10 | 0.75 to 1.25 LSB | -0.25 to +0.25 LSB | 80 to 95 mV | 0 | 0 |

The sweep steps are 0.25 LSB, so DNL within +-0.25 LSB is the resolution of the sweep. The
remaining 80 to 95 mV is an upward step of every node when EN falls: XMPE's gate charge is twice
XMNE's. The sweep took 379 s and 246 s of ngspice CPU time on a shared host.

A script of that time (benches/ring_corner.py, since replaced by `signoff sim
signoff/merit_stamp.toml ring --corner CORNER --at code=N`) ran the ring bench of that time (50 ps
edges through 100 ohm, 7 fF on each Q, Q read at VDD/2) at one corner. With the enable next to Y:

| Corner | Code | Period | State widths | Widest / narrowest against the mean | Period after a freeze |
|---|---|---|---|---|---|
| tt | 10 | 2.180 ns | 110.2 to 132.1 ps | +9.0% / -9.1% | 2.174 ns |
| ss_cold | 31 | 2.161 ns | 69.7 to 170.5 ps | +42.0% / -42.0% | 2.159 ns |
| ff_hot | 10 | 2.142 ns | 76.7 to 161.3 ps | +35.5% / -35.6% | 2.131 ns |

The ring stays in the fundamental mode with 18 ordered states at every corner. Rise and fall
still do not track over process (V5), and the enable in the pull-up path made it worse at tt and
ff_hot: with the rail-side enable the states alternated by 3%, 41% and 21% (tt, ss_cold,
ff_hot, V5 in the design review). At ss_cold the pull-up is the weak side, at ff_hot the pull-down.

## Logic
- **read_slang refused a flop with two asynchronous controls.** The re-arm state is two toggle
  flops, one clocked at capture and one at EN rising, and re-arm is their XOR.
- **The correction rule of the plan mis-corrects at a Q0 fall.** A freeze at fine 8 or 9 leaves the
  Q0-falling flop disagreeing while the count is right, so the code read 18 off. The count is now
  corrected only near a Q0 rise.
- **`{carry, count} + 1` wrapped in 7 bits.** The coarse arithmetic is 8 bits wide, and OVF is set
  when the corrected count reaches 64.
- **The first decoder was about 450 cells** and sat on the live ring nodes, toggling at the ring
  rate. The state table is built at elaboration (184 cells), its inputs are gated by EN, and
  synthesis keeps the hierarchy until mapping so that ABC cannot merge the gating away.
- **Icarus passes the last call's arguments to every process forked from an automatic task.** The
  RTL bench queues START edges and applies them from one process.

## Trim bench
The trim and drift benches time MSB from the counter alone, at transistor level. logic/synth_count.tcl
maps rtl/ms_count.sv onto sky130_fd_sc_hd, wrapped in logic/ms_count_test.sv with the clock gating and
clear it sees in TEST, and `logic/gates.py --top ms_count_test` writes it as a subcircuit of kit cells
(`make logic-count`, part of `make logic-gates`). The ms_logic gate netlist is unchanged. In the deck:

- EN, ENB, PRE and PREB come from buf_2 drivers fed by sources with 50 ps edges through 100 ohm.
  The preset is released at 1.0 ns and the ring enabled at 1.5 ns.
- Q0 reaches the counter through a buf_1, and every Q carries two buf_1 inputs, as in ms_logic.
- The counter wakes while Q0 is held high in preset, so it counts Q0 rising edges from the enable
  and MSB is high from edge 32 to edge 64.

The deck holds no XSPICE device, so one ngspice session runs the whole search. Codes are stepped with
alterparam and `reset`, the temperature is set after the reset, and the drift bench times the found
code at the row's temperature in the same session. Each transient stopped 3% past the 64th period
expected from the nearest code timed so far, and a run too short for the falling edge was repeated.
It now ends at the falling edge itself (CI budget, below).

| Run (`signoff sim signoff/merit_stamp.toml ...`, schematic) | Code | Result | CPU (min) |
|---|---|---|---|
| `trim --corner tt` | 15 | LSB 120.09 ps | 5.2 |
| `trim --corner ss_cold` | 27 | LSB 120.15 ps | 4.3 |
| `trim --corner ff_hot` | 18 | LSB 120.38 ps | 4.0 |
| `drift --corner tt`, rows at 0 C and 70 C | 15 | drift -1.28% and +1.33% | 14.5, both rows |
| `trim --corner tt` with `TRIM_TIMING=q0` | 15 | LSB 120.12 ps | 2.6 |

The d_cosim bench had given codes 15, 27 and 18 (120.08, 120.28 and 120.43 ps) at tt, ss_cold and
ff_hot. The `q0` mode of trim/bench.py (`TRIM_TIMING=q0`) times the same 32 periods at Q0 with the
counter replaced by 3 fF. Against it MSB reads 0.02% to 0.11% short at codes 8 to 16, and 0.019%
short at code 15. The drift figure is the user time of the whole command, because a later run
emptied its folder before the bench's own CPU line was read. CPU times were taken with the eight
cores loaded by other runs.

Failures met on the way:

- **The Icarus image in d_cosim runs once per ngspice process.** After `reset` a second `tran`
  leaves the logic dead ("This VVP simulation has already run and can not be reused"), so codes
  could not be stepped with alterparam in one session while MSB came from d_cosim. Each code ran in
  its own ngspice process. The counter at transistor level (above) replaced it.
- **ngspice does not expand `$ROOT` in d_cosim's `sim_args`.** The d_cosim trim bench wrote its own
  copy of the cosim include with the path filled in.
- **With XSPICE devices present ngspice forces trtol to 1**, so the ring with the logic ran about
  six times slower than the ring alone. One search took 18 to 23 CPU minutes against the plan's
  3 minutes, and trim and drift took 378 CPU minutes of the CI run.
- **"time reversal in Icarus Shim VPI"** stopped the d_cosim trim search at ff_hot near an MSB
  falling edge, in a paused-and-resumed run and in a fresh one. The shim prints it whenever ngspice
  rejects a step more than one Icarus tick back, and the bench fails on any error line. With the
  10 ps tick (below) the search completed at ff_hot in the CI run (code 18, 120.43 ps, schematic).

## Whole channel
- **The Icarus shim voided whole runs.** It prints "Error: time reversal ... in Icarus Shim VPI"
  whenever ngspice rejects a step more than one Icarus tick after the logic has advanced, and any
  ngspice error voids a sign-off run. Backsteps of 1 to 9 ps were seen with a 1 ps tick. The
  cosim wrapper now runs on a 10 ps tick, which keeps them away at a cost of 10 ps (0.08 LSB) of
  event quantisation. A short channel deck gave the same codes with both ticks.
- **Codes depended on how long the ring had waited in preset.** With the stage disabled during
  preset, its branch nodes drifted while idle, and the first ring transition after EN came 0.5 to
  0.8 ns late, more after a longer wait (a hand-run copy of the channel deck, windows 0 to 2, tt,
  schematic). Short intervals (long waits) read up to 7 LSB low and long
  ones up to 6 LSB high against the end-point line (channel bench, tt). The ring now stays enabled
  while it is preset, with preset devices wide enough (3 / 1.5 um) to overpower three starved
  branches. Two windows 7.6 ns apart then showed identical Q0 edge times after the start, and the channel
  bench at tt came to 2.41 LSB in the CI run (from about 7 LSB), still above 1.5 LSB. The
  wider preset devices slow the ring from 2.18 ns to 2.43 ns at code 10, so the nominal code moves
  up to about 15.
- **Runs shorter than one ring period decode wrong.** In its first period the ring has not yet
  settled into the multipath pattern, and a freeze there leaves a pattern outside the 18 states.
  A 1.4 ns run read 26 where about 11 was expected (the same hand-run deck, tt, schematic). In
  the CI channel run at tt the 2.95 ns window sat 0.34 LSB off the line, and the 1.95 ns window is
  an end point of the line, so this is not shown there.
- **The power deck used `vdd` inside its control block**, where only vectors exist. The supply is
  passed in with `.csparam`.
- **A START 0.2 to 0.5 ns after STOP falls converts about 1 ns late.** At ff_hot the channel arms
  within that time and converts, but the codes read 9 LSB low (channel_corners windows 5 and 6).
  The ring shows the preset pattern before its nodes and bias lines have settled from the preset
  fight. Not fixed yet.
- **Mid-range codes bow 4 to 5 LSB at tt** against the end-point line (channel_corners windows 2
  and 3), while ff_hot stays within 0.5 LSB over the same intervals. Not fixed yet.
- **A 10 ps Icarus tick is not enough at ss_cold.** d_cosim runs the logic up to each trial time
  point as soon as its Newton solve converges, before ngspice checks the truncation error. A step
  that ngspice rejects after that leaves the logic ahead of the analog time, and where steps have
  grown past 20 ps the retry falls more than one tick back. With the hard-freeze ring and the
  freeze delay this came 160 ps after the window 3 START (470.96 ns back to 470.946 ns), and the
  shim's report voided the run (`signoff sim signoff/merit_stamp.toml channel_corners --corner
  ss_cold`, schematic). The 50 ps output ramps of the bridges (below) removed it: the CI run of
  channel_corners at ss_cold ends with no report at 0.288 LSB. A step cap was tried first:
  - A step cap of 9.73 ps, just under one tick, removes the reports. The ss_cold run then ends at
    0.288 LSB (LSB 161.42 ps, codes 86, 222, 377, 501 and 594 in windows 0 to 4, the same as the
    voided uncapped run), and tt moves from 0.46 to 0.54 LSB with one code changed by 1 (the same
    command with the cap in a copy of the deck, `--corner ss_cold,tt`, schematic).
  - The capped tt run took 29.7 CPU minutes against 11.2 uncapped (about 113,000 time points),
    which the CI budget of 200 CPU minutes cannot hold for three corners, so the cap is not used.
  - A cap of exactly 10 ps failed with "Timestep too small" at 660 ns at ss_cold, on the STOP
    falling breakpoint. ngspice derives delmin and the least breakpoint spacing from tmax, and at
    10 ps steps on the sources' 10 ps grid most likely landed a few ulps short of a breakpoint.
    `.option minbreak` had no effect in ngspice 45. A cap off the sources' grid avoids this.
  - channel.sp and wakeup.sp also run d_cosim with uncapped steps and could meet the same report.

## Freeze delay
- **Short conversions read low because the ring start is not clean.** The first Q0 rise after the
  ring starts from preset comes about 1 LSB late and the second 0.3 LSB late against the steady
  line (review finding V1), so runs of 1.4 and 2.4 ns read 1.7 and 2.0 LSB low. The ring is now
  frozen and captured on STOP_LATE, STOP delayed on chip by ms_stop_delay, so that every run
  lasts at least the delay and the start transient is a fixed offset.
- **The first delay chain did not simulate at ss.** It was 24 dlygate4sd3_1, whose L = 0.5 hvt
  PMOS falls in a model bin that ngspice rejects at ss (a fatal model check). With the check
  turned off it gave delays at ss shorter than at tt, and the kit's Liberty gives about twice the
  tt delay. The chain is now 18 clkdlybuf4s50_1, whose devices pass the check at every corner:
  7.2 ns at tt, 11.6 ns at ss_cold, 5.1 to 5.3 ns at ff_hot and 9.4 ns at tt, 1.62 V (a deck of
  the chain alone with the model check on, schematic). In the channel decks, which run at
  trtol = 1 because of their XSPICE devices, STOP_LATE falls 6.1 ns after STOP at tt, so the
  chain-alone figures depend on the step control by about 1 ns.
- **The channel armed between STOP falling and STOP_LATE rising.** With a delay longer than the
  10 ns high phase (tt at 1.62 V, ss_cold), STOP and STOP_LATE were both low for a few ns while
  re-arm still stood, and a START there converted into the window that STOP had closed. A
  window-closed flag, set by STOP rising and cleared by the capture, now holds ARMED low. The
  logic bench runs with a 12.73 ns delay as well as an 8.03 ns one, and fails without the flag.
- **The readout expected a HIT from an FT pulse 0.5 ns before STOP rose.** The discriminator
  delay puts that START after STOP rising, where the window is closed. The readout now judges
  whether a window must convert from its START edge, with a 0.2 ns band around STOP rising.
- **The logic smoke decks had stopped converting.** Their ring of kit tristate inverters was
  enabled by EN, which the logic has kept high during preset since the ring stays enabled while
  preset, so the preset inverters fought the stages and the ring never showed the preset
  pattern. The stages now run on EN and PREB.
- **The wakeup bench failed at ss_cold after the freeze-delay change**, for two reasons (the CI run
  of `bash .ci/run` in a clean clone, schematic). The Icarus shim reported a time reversal at
  5.78 ns (5.78 ns back to 5.766 ns), where the reset release makes the logic switch its outputs
  through 20 ps dac_bridge ramps, and ngspice rejected a step across such a ramp more than one
  tick back. The bridge ramps are now 50 ps, which removed the report in a copy of that run
  (first 20 ns, same corner). The bench also counted the rise of EN at wake-up as a false event
  (it came 6 ps after the start of its search window at ss_cold). EN rises at wake-up by design,
  because the ring stays enabled while preset, so the bench now watches PRE falling, which only
  a started conversion does.
- **A ring node frozen mid-swing can clock the counter after the freeze.** In the CI run of
  channel_corners at ff_hot (schematic), window 0 read 80 where the line gives 64. A copy of that
  run saving the ring shows N0 frozen at 0.96 V, half of 1.98 V. Q0's node buffer first fell,
  then crept back up over 4 ns, and the counter copy of Q0 rose through its buf_1 to a full
  rising edge 3.5 ns after the freeze, so the count gained one while the phase copy read fine 8.
  The hard freeze keeps such a node at mid-rail, where the soft freeze let it finish its swing.
  The logic now latches the counter copy of Q0 while the ring is neither running nor preset
  (one dlxtp cell after synthesis). The latch closes before the ring stops, which the coarse
  correction covers only within its windows (Counter latch lead, below). The RTL bench has a
  ring model whose counter copy creeps high 3 ns after a freeze, and that case fails without
  the latch. In the CI run with the latch, window 0 of channel_corners at ff_hot reads 62 against
  80 before, and the row reads 1.779 LSB, because windows 3 and 4 now read 624 and 752 where the
  run without the latch read 626 and 750. The cause of that 2-code change is not found yet.
- **The freeze delay and the capture tap are the cells' schematic figures.** Every deck that
  holds ms_stop_delay includes the kit's plain cell netlists, which carry no junction areas or
  cell parasitics. With the kit's extracted cell views both the freeze delay and the capture tap
  run longer at every corner, which raises the code offset, shortens the longest interval in
  range and lengthens the dead time after STOP falls. The figures in the README and in
  spice/ms_stop_delay.sp are labelled as the plain netlists' figures.

## Crossed corners
The locked corners pair the slow process with low supply and cold, and the fast process with high
supply and hot. We ran the shortest bench of each block once at the crossings that the supply range
(1.62 to 1.98 V) and the temperature range (0 to 70 C) allow, and with the passives moved against
the transistors. These are design runs outside CI, and they gate nothing.

| Corner | Process | VDD | Temperature | R and C |
|---|---|---|---|---|
| ff_low | ff | 1.62 V | 70 C | typical |
| ss_high | ss | 1.98 V | 0 C | typical |
| tt_rc_high | tt | 1.8 V | 27 C | high |
| tt_rc_low | tt | 1.8 V | 27 C | low |

benches/crossed.toml includes signoff/merit_stamp.toml and adds the four corners. `signoff validate`
accepted the include and `signoff sim` ran with it as written, so no other change was needed. The
file sits outside signoff/, so `make signoff` and CI do not run it. `make crossed` runs
`signoff sim -j 1 --out build/crossed/BENCH.CORNER benches/crossed.toml BENCH --corner CORNER` for
disc, offset, sleep, wakeup and trim at each crossing, two benches side by side. The rows' own `at`
still applies, so trim searches at 27 C and sleep is measured at 70 C at every crossing, ss_high
included.

Figures are from the schematic. Disc, offset and sleep were run on the tree where the DAC,
starve bias and ring formed ms_tdc_core with 1.5 x 1 um DAC units. Trim and wakeup were run again
(`make crossed-trim crossed-wakeup`) on the present DAC (2.4 x 1.6 um units, 31 always on) and
ring schematics with the capture tap, and they are still to be run on the drawn core once it
replaces the schematics. Each figure comes from the `signoff sim` command above at the corner of
its column.

| Bench, figure | Limit | ff_low | ss_high | tt_rc_high | tt_rc_low |
|---|---|---|---|---|---|
| disc, delay_ns | at most 2 ns | 1.382 | 1.240 | 1.279 | 1.306 |
| offset, sigma of offset_mv (30 samples) | at most 5 mV | 2.857 | 3.136 | 2.990 | 2.989 |
| sleep, idd_ua at 70 C | at most 2 uA | 0.391 | 0.043 | 0.096 | 0.096 |
| trim, lsb_ps at 27 C (code) | 116.4 to 123.6 ps | 119.85 (8) | 119.20 (9) | 120.10 (8) | 120.10 (8) |
| wakeup, error_lsb | at most 1 LSB | 0 | 0 | 0 | 0 |

Disc, offset and sleep meet their limits at every crossing. The runs took 0.3 to 0.4 CPU minutes
for disc, about 1 for offset, 1.9 to 2.3 for sleep, 4.6 to 5.0 for trim and 7.8 to 10.3 for wakeup,
with five to six of the eight cores busy. The first pass ran without `-j 1` and `--out`, and signoff
spread the 30 offset samples over about three cores. Offset and disc were run again with the
recipe as committed and gave the same figures.

- **Trim and wakeup meet their rows at every crossing.** The trim search ends at codes 8 and 9,
  next to the locked corners' 8, 12 and 9, and the supply sensitivity of the LSB reads -0.171,
  +0.118, +0.025 and +0.058% per 10 mV. The wake-up conversions read the same code as the
  settled ones (398, 380, 387 and 387) with no false edge and no time reversal from the Icarus
  shim. Trim took 4.9 to 7.0 CPU minutes and wakeup 6.1 to 8.1.
- **tt_rc_high and tt_rc_low give the same trim times, offset and sleep current.** The DAC and
  ring hold no kit resistor or capacitor. Only the disc delay moves, by 28 ps, because the MIM
  coupling ratio sets the overdrive at INP (20.43 mV high, 19.95 mV low).
- **The first pass of trim and wakeup failed on the tree of that time.** The DAC of 1.5 x 1 um
  units reached only 105 ps at code 0, and wakeup.sp probed a node that had moved into
  ms_tdc_core. Both were mended before the runs above.

## PU glitches
The bias block filters PU and puts the bias to sleep only after the PUD timer has been emptied.
PU passes through 50 kohm of res_high_po into 34 fF of MIM and a Schmitt trigger (XR2, XC1,
XM32 to XM39), so short low pulses never reach PUF. PUD is the NOR of the timer's SB and the
Schmitt output PUX, so it falls as soon as a pulse gets through. The reference and sleep switches
now run from PUE, the NAND of PUB and SB (XM40 to XM45). They act only once TMR is below the
timer Schmitt's lower threshold, and they release as soon as PUB falls.

- **A 0.5 to 1.5 ns low pulse on PU collapsed the bias and left PUD high** (review finding C3).
  PU drove the sleep switches directly, while XM20 needs more than a nanosecond to pull the
  224 fF timer node below the Schmitt threshold. At tt a 0.5 ns pulse took NB_PRE to zero while
  PUD was low for only 0.46 ns, and a 1 ns pulse reset the timer only part of the way (PUD low
  for 50 ns).
- **A filter alone still let a pulse through at its threshold.** Pulses within about 0.2 ns of the
  filter's width gave PUF low pulses of 1 to 2 ns, which collapsed the bias fully but emptied the
  timer only in part, so PUD was low for just 0.6 to 2 ns. Hand-run copies of the bench with
  widths in 75 ps steps across the threshold read 17.9, 20.4 and 18.6 ns at tt, ss_cold and
  ff_hot. No filter removes such a marginal pulse, so the sleep gate now waits for the timer.
  The same copies in 25 ps steps read 0 with the gate. Near the threshold PUF then falls for 0.4
  to 1.6 ns and part-discharges TMR, and the bias stays within 0.1% while PUD either stays high
  or waits out the whole timer.

benches/pu_glitch.sp holds the cells of ms_channel with its wire loads, the ring enabled and
preset as between conversions, and one extra DAC unit on PB_DAC whose current stands for the DAC's.
PU is driven through 1 kohm with 100 ps edges and pulsed low for 0.2 to 20 ns, once every 250 ns.
The figure pud_unsettled_ns is the time during which PUD is high while NB_PRE, NB_CMP or the unit
current is more than 1% off its value before the first pulse. The bench prints nan when a pulse
does not reach PU at its width or PUD is not high again before the next pulse.

| `signoff sim signoff/merit_stamp.toml pu_glitch --corner ...`, schematic | tt | ss_cold | ff_hot |
|---|---|---|---|
| pud_unsettled_ns before the fix (ns) | 32.14 | 44.61 | 30.62 |
| pud_unsettled_ns with the fix (ns) | 0 | 0 | 0 |
| PUD after the first PU rise, with the fix (ns) | 67.8 | 78.0 | 58.5 |
| Widest low pulse that leaves PUF alone (ns, hand-run copies) | 4.35 | 6.0 | 3.15 |

The filter delays both edges of PU by about its width. PUD now rises 58.5 to 78.0 ns after PU,
against 55 to 71 ns before, so a conversion at PU + 100 ns still has 22 ns in hand at ss_cold. One
pu_glitch run takes 2.3 to 2.6 CPU minutes.

The sleep bench at ff_hot, 70 C reads 0.836 uA against 0.748 uA before the fix. The 88 nA is
leakage of the new gates that are off in sleep (L = 0.15), and the row keeps its margin. The
wakeup bench at tt reads 0 LSB (codes 406 and 406, no false edge, START 4 ps late) in 10.7 CPU
minutes. It had still probed VBP in ms_channel's old ring instance, which voided its runs, and
now probes xdut.xcore.vbp.

## Drawn core
The core (trim DAC, starve bias, ring and node buffers) is drawn by layout/ms_tdc_core.py and is
DRC and LVS clean (`signoff run signoff/ms_tdc_core.toml --only drc,lvs,pex`). Its extracted
ring is far slower than the schematic, and three resizings for the drawn load failed, so the
channel still simulates the DAC and ring schematics with their estimated wire, and the drawn
core carries the same sizes. These are the attempts, each with the command and corner of its
figures.

- **The drawn node wire is seven times the estimate.** Every ring node runs on its own
  full-length track over the stage row, with drops to the three stages it feeds, so all nine
  carry the same wire. The first layout gave 33 fF a node (4.9 fF to each neighbouring track)
  where the schematic estimates 5 fF, against about 17 fF of device load. Tracks on met4 (39 fF)
  or at a wider pitch (34 to 36 fF) were worse, stages drawn as one diffusion strip with shared
  contacts gave 29.8 fF, and folding the wide devices for the latch-up tap rules (LU.2, LU.3)
  gave 35.7 fF (sums of the extracted capacitors on each node). At tt, code 20, the extracted
  ring ran a 3.84 ns period against the 2.16 ns target (scratch deck of the core alone).
- **Attempt 1, branch currents doubled** (DAC units and headers, footers and bias mirror twice as
  wide). The trim found 120.47 ps at code 27 at tt and no code at ss_cold, 148.0 ps at code 31
  (`signoff sim signoff/merit_stamp.toml trim`, extracted core). The ring was no longer starved at
  1.62 V: the headers sat at 0.09 V of VDS against a VDSAT of 0.34 V.
- **Attempt 2, three times the currents with wider sources** (22 base DAC units of 6.45 uA,
  headers 20 um, footers 10 um, enable devices doubled). tt trimmed at code 12 and ff_hot at 10,
  and ss_cold reached only 131.7 ps at code 24 (same command, extracted). With 30 fF added to
  every node of the schematic, tripling the DAC current took the LSB at tt from 172.7 to 70.3 ps
  but at ss_cold (27 C) only from 177.2 to 94.5 ps, so ss at 1.62 V needs about 1.9 times the
  current of ff at 1.98 V.
- **Attempt 3, short standard PMOS inputs and three times stronger preset devices.** With the
  3 um and 1.5 um preset devices, the node preset high against three pull-down branches sat at
  0.36 V at ss_cold, code 31 (scratch deck, schematic with 30 fF a node), so the preset pattern
  was lost. With 9 um and 4.5 um preset devices and 1.5 um, L = 0.15 um PMOS inputs, the trim
  found 120.06 ps at code 7 at tt, 120.07 ps at code 28 at ss_cold and about code 5 at ff_hot
  (extracted). But the ring then ran its 18 states in pairs: the ring bench at tt on the extracted
  core read state widths of 20 and 190 ps in turn (`signoff sim signoff/merit_stamp.toml ring
  --corner tt`), and halving the DAC current moved the period by only 17% while the core drew
  2 mA, because the sources sat in triode. In scratch decks with 36 fF a node, no PMOS input
  width from 1.5 to 2.5 um and no header mirror ratio kept the states in order with even widths
  at tt, ss_cold and ff_hot together: ss_cold ran its even states 5 to 31 ps wide where ff_hot
  ran its odd states short.
- **What it needs.** A starved stage of three devices in series cannot drive 55 fF at 120 ps a
  state and stay starved at 1.62 V. The node load must come down, for example with node tracks
  laid over the stage row that shift by one position at each stage, so that every stage sees the
  same track order and the drops stay short (about 12 fF a node by the layout's own estimate),
  before the currents are sized again. Until then core_lsb_trimmed stays open on signoff/pending
  with its figure.

- **Attempt 4, node tracks in phase order.** The nine node tracks now run bottom to top in the
  order N0, N2, N4, N6, N8, N1, N3, N5, N7, so that each track's neighbours switch the same way
  two states apart. In index order each neighbour switched the other way one state later, which
  doubled its 3.6 fF of coupling. The sum of extracted capacitors stays at 28.9 to 32.0 fF a
  node, but the ring runs faster: the trim search on the extracted core
  (`signoff sim signoff/ms_tdc_core.toml trim`) ends at code 31 with 122.63 ps at tt, which
  meets core_lsb_trimmed, and reads 156.91 ps at code 31 at ss_cold (137.3 and 176.5 ps before).
- **The extracted ring alternates its states.** Scratch decks of the extracted core alone (Q0
  to Q8 and N0 to N8 read at VDD/2, 27 C) show states of 65 and 180 ps in turn at tt, code 31,
  and of 3 to 17 and about 300 ps at ss_cold, code 31, where the ring nearly runs in pairs.
  The old track order gave the same pattern (74 and 200 ps at tt). Each node takes about
  700 ps from 10% to 90%, six states, because a stage starts to move on its inputs k-3 and k-5
  long before k-1 arrives. A state boundary is where two such slow ramps cross mid-rail at
  about 2 mV/ps, so a 1 mV shift of a stage's trip moves it by 0.5 ps, and a few percent of
  difference between the rising and falling currents by tens of ps. With the schematic's 5 fF
  of wire the edges were sharper, and tt read 8.1%.
- **Scans that did not fix it.** Starting from the extracted netlist in scratch decks: headers,
  footers and their mirrors 3 to 5 times wider, with PMOS diodes from 16 to 24 um, turned the
  alternation round between a diode of 20 and 24 um at tt (153/57 and 46/174 ps) while ss_cold
  stayed near pairs at every width; the A branch (input k-1) two to four times the width of B
  and C left 48% at tt and pairs at ss_cold. The ring's speed at ss_cold also saturates: twice
  the DAC current took code 31 only from 130 to 115 ps with three times wider sources.
- **What it needs.** Rise and fall that cannot differ, rather than currents balanced at one
  corner. A pseudo-differential ring does that: two copies of the ring with complementary
  presets, node k of one tied to node k of the other by a pair of weak inverters, and every
  state boundary read where a node crosses its complement, so that one edge of every boundary
  rises and the other falls. In a scratch deck (not in the repository) of two schematic rings
  with 30 fF added to every node, each fed by its own DAC at code 31, 27 C, the 18 boundaries
  read that way lay within 1.1% (tt) and 5.7% (ss) of their mean with no coupling and within
  0.1% with inverters of 0.42/0.84 um at L = 0.5 um, where the same nodes read at VDD/2 gave
  26% to 64%. The coupling slowed the ring by 1.2 to 1.3 times at code 31, and mismatch was not
  run. Its review (doc/design_review.rst, P1 to P7) found that it does not trim at ss_cold on
  the drawn load, that its pair latches do not regenerate before the capture at ss_cold, and
  that it would take the active power to about 4.7 to 5.0 mW and the ring benches to three or
  four times their CPU time. The drawn node load must come down before any cure of the states.

## Capture tap and STARTs after the window opens
- **A START soon after the capture met a kicked bias.** The preset starts the branch currents of
  every stage at once, and the starve bias recovers over a few ns. The capture and the preset
  now come on STOP_CAP, ten delay cells after STOP_LATE, while the window opens only when
  STOP_LATE has fallen, so the ring is preset for the rest of the STOP_LATE high phase before any
  START can arm it. In the first CI run with this change (`bash .ci/run` in a clean clone,
  schematic), channel_corners read 0.667 LSB at tt and 0.828 LSB at ff_hot with STARTs at STOP
  falling + 10, 12, 14, 17 and 22 ns, the first of them 3.9 ns after the window opened at tt.
- **The Icarus shim voided the ss_cold run.** In the same CI run it reported time reversals of
  13 ps and 17 ps at the STARTs at STOP falling + 14 ns and + 22 ns, so channel_corners gave no
  figure at ss_cold. A 20 ps Icarus tick would hide such steps, but Verilog has no 20 ps
  timescale, and the 9.73 ps step cap costs 2.6 times the CPU. The two windows were dropped to
  fit the CI budget, together with the STARTs at STOP falling + 0.5, 1 and 3 ns, which test the
  same closed window as those at + 0.2, 2 and 5 ns. The time reversal itself is not mended: the
  next run at ss_cold (`signoff sim signoff/merit_stamp.toml channel_corners --corner ss_cold`)
  met an 11 ps one at the START at STOP falling + 10 ns, with 50 ps and again with 100 ps output
  ramps, so channel_corners stays on signoff/pending at ss_cold.
- **A short STOP high phase armed before the capture** (review finding H1). A capture-pending
  flag now keeps the window closed from STOP rising to STOP_CAP rising, and the logic bench runs
  a third time with a 2 ns high phase.

## CI budget
- **The first CI run with the capture tap took 230 CPU minutes** and 46.8 minutes of wall time on
  8 cores, over the 200 CPU minutes allowed. channel_corners had grown from 8 to 16 windows
  (81 CPU minutes over the three corners) and wakeup ran 4.7 us (36 minutes). channel_corners now
  has 11 windows, wakeup reads its settled code 480 ns after the wake-up conversion instead of
  3.04 us after it (its bias error lines print how far PB_DAC and VBP still were from the later
  level), and the ring bench runs 72 ns.
- **Trim and drift simulated codes that the result never needed.** The binary search timed five
  codes before its neighbour step, and every transient ran 3% past the expected MSB fall (30% on
  the first code, whose period is not known yet). The search now brackets the target between two
  timed neighbours on the power law of the MSB time against the code (offset 31, exponent 0.85
  from codes 8 to 16 at tt). It starts at code 8, the channel benches' nominal code, where the
  binary search started at 16. It keeps exactly the binary search's code whenever the times fall
  with the code, and any timed pair that rises sends it back to the binary search with its own
  checks. Each transient ends at the MSB fall through `.option autostop` and a `.meas` on that
  edge, so the stop time is placed 50% late at no cost. The time points up to the edge are the
  same, and every code timed in both versions printed the same MSB time to the picosecond.
- **KLU for the sleep, power, wakeup and pu_glitch decks.** sleep, power, wakeup and pu_glitch now use `.option klu`. The trim
  deck keeps the default solver: with KLU the supply sensitivity at tt read +0.027% per 10 mV
  against +0.006%, 14 ps apart in 69 ns, and it ran no faster (215 s against 193 s at tt).
- **A longer trim step saves nothing.** Every timed code takes about 2800 time points for about
  140 ns, so `tran 50p` and not the error control sets the step. With a 100 ps step
  (`signoff sim signoff/merit_stamp.toml trim --corner tt`, schematic, not kept) a code took about
  1750 points, but the search took 195 CPU seconds against 193, and the LSB read 120.122 ps
  against 120.096 ps, so the step stays at 50 ps.

The trim and drift figures did not move. The runs below are `signoff sim -j 1
signoff/merit_stamp.toml BENCH --corner C` (schematic) and `signoff sim -j 1
signoff/ms_tdc_core.toml trim --corner C` (extracted), timed as the user and system time of the
whole command before and after the change. Five to seven other ngspice runs shared the 8 cores,
and equal work took up to 1.5 times as long at busy moments, so the table also gives the time
points of each trim session, which do not depend on the load.

| Bench, corner | Codes timed before | Codes timed after | Time points | CPU (min) | Result, both versions |
|---|---|---|---|---|---|
| trim, tt | 16 8 12 10 9 | 8 9 | 19467 to 8653 | 6.72 to 3.31 | code 8, 120.096 ps, +0.006% per 10 mV |
| trim, ss_cold | 16 8 12 10 11 | 8 11 12 | 20182 to 11732 | 7.71 to 4.19 | code 12, 119.829 ps, -0.615% per 10 mV |
| trim, ff_hot | 16 8 12 10 9 | 8 9 10 | 20326 to 11842 | 7.78 to 4.39 | code 9, 120.935 ps, +0.189% per 10 mV |
| drift, tt (0 C, 70 C) | 16 8 12 10 9 | 8 9 | 38930 to 17300 | 13.06 to 6.31 | -0.144%, +0.083% |
| drift, ss_cold | | 8 11 12 | 23500 after | 7.53 after | +0.115%, -0.035% |
| drift, ff_hot | | 8 9 10 | 23684 after | 7.62 after | -0.068%, -0.041% |
| core trim, tt | | 8 31 | 10944 after | 3.35 after | code 31, 137.313 ps (range short) |
| core trim, ss_cold | | 8 31 | 9260 after | 4.20 after | no code, 176.52 ps at code 31 |
| core trim, ff_hot | | 8 31 | 10273 after | 4.69 after | code 31, 121.727 ps |

The trim rows give the supply sensitivity as well, and the drift rows the drift at 0 C and 70 C.
The drift and core results are those of the last CI run (README), where drift took 39.3 CPU
minutes and the core trim 27.9. The drift time points include the code timed at the row's
temperature. On the core every code is slow, so the binary search timed 16, 24, 28, 30 and 31. These core
runs predate the phase-ordered node tracks (Drawn core, attempt 4).

KLU figures at tt, before and after (`signoff sim -j 1 signoff/merit_stamp.toml BENCH --corner
tt`, schematic):

| Bench | CPU (min) | Figure before | Figure after | Limit |
|---|---|---|---|---|
| power | 17.08 to 9.60 | 2.0984 mW (logic 0.2202) | 2.0952 mW (logic 0.2152) | 3.6 mW |
| wakeup | 8.65 to 6.39 | 0 LSB (codes 387, 387) | 0 LSB (codes 387, 387) | 1 LSB |
| sleep, 70 C | 2.45 to 1.34 | 0.108232 uA | 0.108228 uA | 2 uA |
| pu_glitch | 2.87 to 1.96 | 0 ns (PUD 67.8432 ns) | 0 ns (PUD 67.8432 ns) | 0 ns |

At ss_cold and ff_hot the KLU runs read the CI run's figures: wakeup 1 and 0 LSB (4.18 and 4.58
CPU minutes), sleep 0.0314 and 0.856 uA (1.30 and 1.17), pu_glitch 0 and 0 ns (1.58 and 1.83).
The power figure moved by 0.15%, most of it in the logic's share, because the two solvers
take different steps through the gate edges.

Scaled by these ratios (time points for trim and drift, 8 against 17 timed codes for the core,
CPU time for the KLU decks), the benches that took 140.3 of the last CI run's 251 CPU minutes
would take about 79, which would bring CI to about 190 CPU minutes. That is an estimate, not a
CI run.

- **The next CI run took 171 CPU minutes and 43.1 minutes of wall time** (`bash .ci/run` in a
  clean clone on 8 cores), with KLU in the channel decks and the step hint at every START as
  well (Time reversal at the START edge, below). The README's CPU table gives each bench.
- **The replica-biased stage doubled it.** The clean-clone run of commit 2ff52a6 took 376 CPU
  minutes and 89.4 minutes of wall time on 8 cores. Every deck that holds the ring slowed by about
  two (channel 29.2 to 50.2 minutes, channel_corners 47.4 to 92.3, drift 21.8 to 57.9), the trim
  bench's slope conversions added to trim and drift, and the 30 mismatch runs of the ring rows
  added 20 minutes. CI is over budget again (ci_budget on signoff/pending).

## Planted faults
Each fault is a patch in tests/faults that signoff applies to a copy of the tree, named by a
[[fault]] entry in the configuration that must catch it.

| Fault | Patch | Slip | Configuration | Must fail |
|---|---|---|---|---|
| fault_circuit | bias_timer_resistor.patch | XR1 of the settled-bias timer in ms_bias is 21.4 um long instead of 214 um | signoff/merit_stamp.toml | spec:pu_glitch |
| fault_layout | dac_idac_via.patch | the via2 where the DAC's IDAC drop meets the core's IDAC track is left out | signoff/ms_tdc_core.toml | lvs |

- **fault_layout is caught.** `signoff run signoff/ms_tdc_core.toml --only faults` passed its
  faults check in 6 s. LVS of the planted copy found 130 nets against the schematic's 129, with
  idac split between the DAC's drains and the bias diode with the footer gates. The clean tree
  passes `signoff run signoff/ms_tdc_core.toml --only drc,lvs`.
- **fault_circuit is caught.** With the short timer PUD rose 15.6, 20.3 and 12.8 ns after the
  first PU rise at tt, ss_cold and ff_hot, and pud_unsettled_ns read 148.1, 92.4 and 186.4 ns
  (planted copy, schematic), against 0 ns on the clean tree. A whole `signoff run` judges the
  catch from its own spec results and reruns only pu_glitch on the planted copy: in a scratch
  copy whose configuration kept the pu_glitch bench alone, the faults check passed in 178 s.
  Only `--only faults` reruns the clean copy's rows as well, so CI does not pay for that.

## Time reversal at the START edge
- **The shim's report at ss_cold came from START's logic input buffer.** We cut channel_corners
  down to five windows with STARTs at STOP falling + 10, 14, 22, 12 and 17 ns and ran it at
  ss_cold with plain ngspice and the header that signoff writes (schematic). The shim reported
  352.93 ns back to 352.919 ns, 0.93 ns after the third FT pulse. The accepted time points show
  START crossing mid-rail 0.77 ns after the pulse, on 25 to 33 ps steps, and start_b (the output
  of Xin_start, which feeds the adc_bridge) crossing the bridge threshold at 352.916 ns. The next
  step ended on the bridge's event 20 ps later, d_cosim ran the logic to 352.93 ns, and ngspice
  then rejected the step and went on from a 3.3 ps one. The full run
  (`signoff sim signoff/merit_stamp.toml channel_corners --corner ss_cold`, schematic) failed at
  the same point of window 8 (1000.93 ns back to 1000.914 ns). Slower output ramps could not
  help, because nothing that the logic drives has moved when the step is rejected.
- **Fix.** The channel decks place their bursts with tb_ft_pulse_cosim, which adds a step hint to
  tb_ft_pulse: breakpoints 22 ps apart from 0.3 ns to 1.5 ns after the pulse. ngspice starts each
  gap at a tenth of it and at most doubles the step, so no step there exceeds 9 ps and a rejected
  one can never fall a whole tick back. The logic, the bridges and the readout are unchanged.
  START comes 0.69 ns after the pulse at tt, 0.74 to 0.80 ns at ss_cold and 0.78 to 0.82 ns at
  ff_hot. A three-window copy ran past the failing START with no report, read the same codes in
  windows 0 and 1 (789 and 757) and took 6% more time points.
- With the hint, every run of `signoff sim signoff/merit_stamp.toml BENCH --corner CORNER`
  below ended with no shim report (schematic, CPU as user time of the command, with five to
  six other runs on the host):

| Bench, corner | max_error_lsb | lsb_ps | CPU (min) |
|---|---|---|---|
| channel_corners, ss_cold | 1.145 | 128.01 | 24.2 |
| channel_corners, tt | 0.667 | 120.00 | 22.9 |
| channel_corners, ff_hot | 0.767 | 123.93 | 27.4 |
| channel, tt | 1.000 | 120.00 | 46.0 |

## CPU time of the channel decks
While the ring runs, the truncation error at trtol = 1 holds the decks to 17 to 19 ps steps
(about 112 time points a ring period at tt). Between conversions the steps grow to 2 ns, with 2
to 3 time points a ns against 55 to 59 while the ring runs (a three-window copy of channel_corners
at tt). The cost therefore follows the total run time of the ring, which every judged window
needs. These figures are from scratch copies run with plain ngspice on this 8-core host beside
other runs, schematic.

- **KLU.** `.option klu` took the three-window copy at tt from 350 to 280 CPU seconds with the
  same codes and edge times to 1 ps, so the two channel decks now use it. The whole channel bench
  at tt then took 32.6 CPU minutes against 46.0, with every code, HIT and OVF the same and
  STOP_LATE within 10 ps (`signoff sim signoff/merit_stamp.toml channel --corner tt`, schematic,
  1.000 LSB). channel_corners at ss_cold took 13.1 CPU minutes against 24.2 and read 0.851 LSB,
  because window 2 read 476 where Sparse gave 475 (same command with `--corner ss_cold`). It
  has not been run with KLU at tt or ff_hot yet.
- **The hint** costs 8% at ss_cold: the full channel_corners run took 22.4 CPU minutes without it
  (voided by the report) and 24.2 with it, on the same host.
- **`set xtrtol=7` was tried and dropped.** It lifts the trtol = 1 that XSPICE devices force and
  made the copies 2.4 times faster at tt and 3.9 times at ss_cold. But STOP_LATE fell 0.6 to
  1.0 ns later at tt and 1.5 ns later at ss_cold, the codes at tt moved by 1 to 2, and at ss_cold
  the START at STOP falling + 10 ns came before the window opened and gave no HIT.
- The idle time was not shortened, because it holds less than a tenth of the time points at tt.
  The phase copies of the ring are already gated ahead of their bridges (V6), and the counter
  copy of Q0 must see every ring period.

## Replica-biased stage
The stage was rebuilt for the wire of the folded loop placement. The scratch decks named below
held the bias, the DAC and a nine-stage ring written by a script outside the repository, with
the node wire of the first drawing of the placement and, where it says so, an ideal amplifier
setting VBP. Figures are from the schematic.

- **The first drawing of the loop placement.** With the old stage in the folded loop placement,
  `signoff extract signoff/ms_tdc_core.toml` and layout/node_wire.py gave 24.3 to 25.1 fF a node
  (3.7 to 5.4 fF to VSS, 1.1 to 2.0 fF to VDD, 2.9 to 3.7 fF to each of the two nodes beside it
  in the loop, 9.4 to 9.9 fF to the stage's own lines), against 28.9 to 32.0 fF on full-length
  tracks. The core drawn with the new stage, whose cells are 12.8 um wide against 9.0 um, gives
  28.2 to 28.6 fF, and spice/ms_mgro.sp now carries that drawing's figures.
- **The standard PMOS header had no headroom at ss, 1.62 V.** A pfet_01v8 of L 0.5 has a
  threshold of about 1.04 V at ss, 0 C (0.98 V at tt, 0.89 V at ff_hot, device operating points
  at the full supply). Header, input and enable in series all sat in triode at ss_cold with VBP
  near 0 V, so the pull-up behaved as a resistor while the footer was a current source, and no
  fixed bias gave both the same shape at every corner. The headers are pfet_01v8_lvt (0.57 V at
  ss_cold).
- **A fixed bias cannot track.** With the stage resized (PMOS enable W 8, standard PMOS inputs
  W 2) and the old diode bias, the states read 38% off at ss, 27 C, code 31 and 46% at ff, 27 C,
  code 0 (scratch decks, 12 fF a node). An ideal amplifier that sets VBP so that one replica
  branch carries the footer current with its output at VDD/2 brought those cases to 6.5% and
  30%, and moving the reference by 10% of VDD moved the states by only about 6%, so the
  reference needs no precision.
- **DC balance leaves the pull-up slow.** With a 1:1 replica the nodes, read at the buffers' trip
  level, alternated by -21% to -42% at every corner and code (scratch decks, 25 fF a node): the
  starved pull-up rises more slowly than its DC current says. A replica footer of 7/6 of a ring
  footer centres it.
- **The buffered Q is not what the logic reads.** The ring bench read Q at VDD/2 while the ring
  ran, which adds the node buffers' rise and fall delays. Those differed by up to 60 ps between
  buffer sizings at ss_cold and ff_hot (scratch decks with ramps of 0.4 and 1 ns), which the old
  bench counted as state width. The logic captures the frozen nodes through the buffers about
  4 ns after the freeze, so only the buffers' trip level counts. The bench now reads the nodes at
  that level, which a spare buffer gives in the same run.
- **The freeze lifted every node.** With enables of W 8 and W 3 the decoded states alternated
  1.75 and 0.25 LSB (`make ring-sweep RING_CORNER=tt RING_CODE=16`, schematic), because the PMOS
  enable left more charge on each frozen node than the NMOS one (about 130 mV on every node).
  With W 8 and W 5 the sweep read 1.25 and 0.75 LSB, and with W 6 and W 3 within its 0.25 LSB
  step at tt (node movement about 55 mV). The enables are W 6 and W 3.
- **Slow or skewed enable edges freeze the two directions at different times.** In scratch decks
  with EN and ENB edges of 300 ps and 50 ps, or one inverter of skew between them, rising nodes
  moved up to 500 ps of their ramp more than falling ones after the freeze. The channel drives
  EN and ENB from two buf_2 cells that the logic switches together, and the freeze sweep uses the
  same drivers.
- **One replica branch set a different balance on every die.** With a single replica branch, 5
  of 10 mismatch seeds at ss_cold, code 31 read 21% to 38%, each seed's states alternating as a
  whole (`signoff sim signoff/merit_stamp.toml ring --corner ss_cold --at code=31 --samples 10`).
  A replica of a whole stage, three branches sharing one pair of enables, cut that to one seed
  (24.7%) with the nominal run at 3.8%.
- **What is left.** The states still drift with corner and code: ff_hot reads even states longer
  at every code (193 against 139 ps at code 0), ss_cold the other way at code 31. The standard
  PMOS inputs' threshold moves by 0.45 V from ss_cold to ff_hot and the lvt NMOS inputs' by
  0.21 V, so the pull-up switches on earlier in each input ramp at ff_hot, which a DC replica
  cannot see. A ratio of replica to ring current that falls with the DAC current (a fixed
  current subtracted in the replica) would take out the code part, and inputs of matched
  threshold spread the corner part. Neither is built.

## Replica loop
ms_starve sets VBP so that the replica's output X sits at VDD/2. The loop's gain is taken by
injecting AC currents into X and into VBP in turn, T = -Zxb Zbx / (Zxx Zbb), because a deck can
place no L/C break inside the cell; on a scratch copy with a break at the amplifier's gate the
method gave the same DC gain and a phase margin 0 to 5 degrees lower (benches/loop.sp).
- **The first cut was unstable.** With X unterminated its resistance was 50 to 370 kohm, and with
  VBP at about 1.3 pF the loop had two high-impedance poles: phase margin from -8 to 69 degrees,
  and X 80 mV off VREF at tt, code 8. X is now terminated by a second VDD/2 divider, which draws
  no current while X sits at VREF. With three replica branches the termination is 10 kohm.
- **An lvt mirror of L 1** needed 1.41 V of VSG at ss_cold and put the input pair in triode. The
  mirror is standard-threshold W 4, L 0.5 (offset under 8 mV against 11 to 22 mV with lvt).
- **Start-up on the tail alone took 95 to 177 ns** at ss_cold, code 31, because VBP leaves sleep at
  VDD. A detector (XMKS, trips 0.17 V under VREF at ss_cold) turns on a pull-down of 0.3 to
  0.5 mA while X is far low; the freeze and preset kicks dip X by 100 mV at most and never trip it.
- **Raw PU glitches moved VBP.** A 2 ns low pulse that the bias block ignores lifted VBP by 120 to
  190 mV for 16 to 20 ns. The sleep devices take PU through a 10 ns RC.
- **A 0.85 pF decoupling capacitor** let the ss_cold preset kick take 3.7 to 3.9 ns to recover.
  At 1.3 pF it is back within 1% of VBP at PRE (scratch copies of the ring bench with VBP saved,
  code 8): freeze kicks of +8 to +14 mV and preset kicks of -5 to -12 mV at the three corners.

`signoff sim signoff/merit_stamp.toml loop|startup --corner C --samples 0`, schematic, with the
final replica of three branches:

| Corner | Phase margin, codes 0 / 31 | Unity gain, codes 0 / 31 | X - VREF, codes 0 / 31 | VBP, codes 0 / 31 | startup_ns |
|---|---|---|---|---|---|
| tt | 70.3 / 74.1 deg | 52.8 / 57.2 MHz | +7.4 / +6.3 mV | 1.129 / 0.997 V | 61.3 |
| ss_cold | 74.2 / 87.0 deg | 47.0 / 8.8 MHz | +6.1 / +1.1 mV | 0.812 / 0.489 V | 72.2 |
| ff_hot | 71.0 / 68.9 deg | 39.9 / 63.1 MHz | +8.7 / +7.8 mV | 1.462 / 1.330 V | 54.3 |

## Trim slope
- **A transient with a start time stopped at once.** With `.option autostop` the conversion runs
  of the trim bench ended at 0 s ("Autostop after 0 s"). The conversion runs store every point
  and have no start time.
- **A long run of 60 periods** is 129.7 ns at tt, short of the 130 ns conversion, so the slope
  read 120.157 ps. The limit is 62 periods.
- **The Icarus shim voided the freeze-offset deck** at ss_cold, 1.61 V, at the capture of window 0.
  A step hint from 16.5 to 20 ns after each STOP rise removed it, at 24% more time points and
  with every code unchanged.

## Freeze offset
`make freeze-offset` converts a 19.95 ns interval in two windows on the whole channel and reads
STOP rising to STOP_LATE rising (`xlogic.stop_late`). It was run once, on the previous stage
(codes 8, 12 and 9 at tt, ss_cold and ff_hot), in 57 CPU minutes, schematic. It has not been run
on the replica-biased stage. The delay chain does not depend on the ring, but the codes do.

| Corner | Code, LSB/mV | Code, LSB per 10 C | STOP_LATE, ps/mV | STOP_LATE, ps per 10 C |
|---|---|---|---|---|
| tt | -0.075 | -0.143 | -9.42 | +3.6 |
| ss_cold | 0.000 | -0.714 | -25.02 | -92.5 |
| ff_hot | -0.100 | 0.000 | -4.45 | +29.2 |

Whole codes over 20 mV and over 70 C limit the resolution to 0.05 LSB/mV and 0.143 LSB per 10 C.
At ss_cold the freeze delay alone would move a 257-code interval by about -0.21 LSB/mV, and the
LSB's own supply sensitivity (-0.615% per 10 mV) cancels most of it. STOP_LATE rises 7.27 ns
after STOP at tt, 11.77 ns at ss_cold and 5.35 ns at ff_hot.

## Wake-up and power figures
- **The wake-up figure** is the shift of the whole conversion, START against the FT threshold
  crossing plus the ring's phase at the freeze from the crossings of Q0 to Q8 (benches/wakeup.py).
  ngspice's `cutout` with `set cut-tstart` silently copied the whole plot; it needs `let
  cut-tstart` in the transient plot, and the readout rejects a table that holds other than one
  FT pulse.
- **The power bench** fails unless both windows read HIT 1 and OVF 0. A run with no FT pulse
  (`--at amp=0`) gives no figure; without the check it read 1.74 mW.

## Folded loop placement
- **Parallel wires up to 8 um apart couple in Magic's extraction.** The first folded drawing gave
  27.7 to 28.7 fF a node with drops 0.66 um apart. Access points at twice the spacing, 0.14 um
  lanes at 0.75 um pitch, 0.3 um drops and narrow pin tracks gave 24.4 to 25.4 fF.
- **Fold turns of equal length collided.** Moving the pin tracks one slot down gave the lanes
  about 0.6 um.
- **The upper row of five stages would not fold,** because its drops are short and every other
  node came out long. The five-stage row is the lower one.
- **A trim drop crossing the fold's lanes** coupled 1.2 to 1.4 fF into two nodes. The trim pins
  drop left of the lanes.
- **`signoff extract` writes no netlist when LVS fails,** so only LVS-clean variants were compared.
- **The LVT implant stood 0.13 um past the long lvt gates.** Where an lvt device shares a
  diffusion with a standard one, its lvtn edge sat max(0.38, L/2 + 0.13) um from the gate centre,
  which leaves 0.13 um past a gate of L = 0.5 or 1 (the ring and replica headers XMHx and XRHx,
  the amplifier input XM2 and the kick sense device XMKS: 32 places).
  The kit's KLayout deck sky130A.lydrc with its front-end rules on marks this as lvtn.4b, which
  asks for 0.18 um; the deck signoff runs, sky130A_mr.drc, has no such rule. The edge now stands
  at the larger of 0.38 um and L/2 + 0.18 um from the gate centre.
- **The new stage widened the cells** from 9.0 to 12.8 um, and the core grew from 79.6 x 73.2 um
  to 91.3 x 84.0 um, over the plan's 80 x 80 um.
- **The drawn core misses two project rows at code 31.** On the extracted core, biased from
  ms_bias and the tile reference, with the enables and the preset through buf_8 and buf_2 cells
  and the Q pins loaded by the logic's inputs, the replica loop does not regulate at ss_cold and
  at ss, 1.62 V, 27 C, code 31. X stays below VREF, the start-up pull-down holds VBP near VSS and
  the loop gain stays below one, so loop_phase_margin has no crossover. At ss_cold it is still
  short of VREF at code 24 and regulates at code 12. The widest free-running state is more than
  20% off the mean at tt and ss_cold, code 31 (ring_state_spread). The schematic netlist of the
  core regulates at code 31, and the codes that the trim finds at ss, 1.62 V lie lower. The cause
  is not found yet, and both rows stay on the ms_tdc_core row of signoff/pending.

## Balance over corners and codes
The mismatch rows at the stressed ends of the trim range (ring_state_mismatch_slow at ss_cold,
code 31 and ring_state_mismatch_fast at ff_hot, code 0) are not met by the stage in main. We tried
to take the corner and code drift out of its nominal balance first. Figures are the ratio of the
mean even to the mean odd state width at the node buffers' trip level, from the ring bench
(`signoff sim signoff/merit_stamp.toml ring --corner C --samples 0`, schematic) run on scratch
copies of the netlists, which are not in the repository. Main reads:

| Corner | Code 0 | Code 16 | Code 31 |
|---|---|---|---|
| tt | 1.084 | 0.943 | 0.863 |
| ss_cold | 0.919 | 0.853 | 0.827 |
| ff_hot | 1.311 | 1.112 | 0.988 |

- **Attempt 1, input and enable types.** Standard NMOS inputs took ff_hot, code 0 to 1.92 and
  ss_cold, code 31 to 1.12, so the corners moved further apart. lvt PMOS inputs of W 2, L 0.35
  gave 2.40 and 1.17 (the heavier gate slows the falling node), and of W 1, L 0.35 left the
  pull-up far too weak at ss_cold (0.37). A standard PMOS enable of W 10 gave 1.62 and 1.04. An
  lvt PMOS enable of W 4, L 0.35 brought the three corners within 0.83 to 1.17 of each other at
  every code, because its threshold moves with the corner about as little as the lvt NMOS
  inputs' do. The drift with code remained (tt: 1.10 at code 0, 0.84 at code 31 with the replica
  ratio of 7/6), since the starved pull-up falls further behind its DC current the higher the
  current.
- **Attempt 2, a replica current that does not scale with the code.** Replica footers of 4.84/4
  of IDAC and an unequal X termination (XR3 of 8.5 um against XR4 of 20 um, about 17 uA a branch
  into X at tt) gave the ring headers 1.14 times the footer current at code 0 and 1.28 times at
  code 31 (operating point at tt). With the lvt enable and an NMOS enable of W 4 the ratios lay
  within 0.95 to 1.09 at every corner and code, the spread within 9.2%, and all three mismatch
  rows were met: 6.3% to 17.1% at tt, code 16, 7.3% to 17.0% at ss_cold, code 31 and 7.0% to
  18.4% at ff_hot, code 0 (10 seeds each). But the loop then needed VBP of 0.37 V at ss_cold,
  code 31. The replica's header sat at 79 mV of VSD in triode, with the standard PMOS input and
  the enable dropping 0.38 and 0.35 V, and the loop took 182 ns to start against the 80 ns of
  loop_startup. The review of the change (doc/design_review.rst, Z1 to Z7) also found the frozen
  nodes lifted by about 190 mV, with every odd fine code missing from the freeze sweep, and the
  balance following the res_high_po corner (12.4% at ff_hot with the resistors high).
- **Attempt 3, headroom at ss_cold, code 31.** Headers of W 18, ring footers at 0.75 of IDAC,
  replica footers of 4.54/4 less about 16 uA a branch, and an amplifier tail of IDAC/2 brought
  VBP to 0.58 V and the start-up to 67.2 ns at ss_cold (startup bench), with the spread within
  9.8% and the mismatch rows met again, narrowly: 7.6% to 19.3% at tt, code 16, 5.7% to 18.5% at
  ss_cold, code 31 and 6.9% to 18.8% at ff_hot, code 0. With the footers still at 0.8 of IDAC,
  headers of W 16 or 18 took 88 to 155 ns, whether or not the amplifier tail was doubled, the
  termination put back at 10 kohm or the VBP capacitor cut to 0.6 pF. The frozen nodes
  still moved 188 mV (benches/ring_sweep.py cut to 16 steps, tt, code 16). An NMOS enable of W 6,
  standard or lvt, cut it only to 132 to 138 mV. An lvt PMOS enable of W 3 or W 2.5 brought it to
  80 and 55 mV, but took the ratios down to 0.73 to 0.93 at every code, and centring them again
  needs more header current at ss_cold, code 31 than the switches pass within the start-up row.
- **Attempt 4, the enable drivers.** The lift came from the drivers rather than the enables'
  charge. With EN and ENB behind buf_8 cells in place of buf_2 the stage of attempt 3 moved its
  frozen nodes by 15 to 19 mV and decoded fine codes 13 to 16 in order over the 16 steps (scratch
  copy of benches/ring_sweep.py, tt, code 16): the heavier lvt gates slow ENB, and the pull-up
  runs on until it turns off. But with the sizes written into the netlists with their junction
  areas and the wire of the core drawn for them (29.1 to 29.6 fF a node), the nominal spread rose
  to 9.3% at tt, code 16 and 11.2% to 12.0% at the three corners, and the mismatch rows missed
  again: 10.1% to 22.9% at tt, code 16 (3 of 10 out), 7.1% to 20.2% at ss_cold, code 31 (1 out)
  and 7.3% to 25.0% at ff_hot, code 0 (2 out). The tt row, which the stage in main meets, would
  have been lost.
- **Where this leaves the stage.** The lvt enable and the code-independent replica current take
  the corner and code drift out of the nominal balance, but mismatch alone spreads the states by
  about 11 to 13 points over 10 seeds, so the nominal balance must stay within about 5% at every
  stressed end, and the change held that only on scratch netlists. It was not merged: main keeps
  the standard enable of W 6, the replica ratio of 7/6 and its drawn core. The buf_8 drivers of
  EN and ENB were taken into main (below). A core drawn for attempt 3 (104.1 x 87.2 um, DRC and
  LVS clean) is on the branch layout6. The next attempt has to cut the mismatch itself, starting
  with which devices set it (the footers of W 3.2, L 0.5 and the NMOS inputs of W 0.84, L 0.15
  are the smallest in the branch).
- **The enable drivers in main.** With the standard enables and EN and ENB behind buf_8 cells,
  `make ring-sweep` (full 72 steps, schematic) moved the frozen nodes by a median of 18.2 mV at
  tt, code 14, 12.5 mV at ss_cold, code 11 and 57.3 mV at ff_hot, code 12, against 55 and 131 to
  140 mV behind buf_2. The decoded DNL read -0.25 to +0.25 LSB at tt, -0.75 to +0.50 LSB at
  ss_cold and -0.75 to +0.25 LSB at ff_hot, against +-0.50 and +-0.75 LSB before, so review Y6
  stays open: Q outputs still cross 3954 ps (ss_cold) and 7048 ps (ff_hot) after EN falls, where
  a node frozen near a buffer's trip level resolves slowly and, at 70 C, drifts on leakage.

## Counter latch lead
- **The counter latch's lead over the ring stop breaks conversions at tt and ss_cold.** A
  transistor run of the synthesised logic (kit cells with their extracted views) with the
  extracted core, ms_bias and the tile reference, one START through a buf_2 and STOP with a
  10 ns high phase, read one coarse count (18 codes) low at tt, code 8 and at ss_cold, code 12.
  The latch gate (run | pre) falls before EN reaches the core, q0_count trails Q0 through its
  input buffer, and the ring steps on until its enables are off. A Q0 rise in that lead is lost
  to the counter, and the correction recovers it only where the ring stops at fine 0 to 4 or
  14 to 17. In one ss_cold case the Q0-fall parity flop missed the last fall instead, and the
  correction took one count off a right count. Where the count and the phase disagreed, the
  decoder was still settling when STOP_CAP loaded CODE, so CODE held neither value. The channel
  benches cannot show this, because in d_cosim the latch and EN change together. Not fixed
  (review_g1_latch_lead on signoff/pending).

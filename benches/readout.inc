* merit-stamp conversion readout, one line a STOP window
* Needs vectors nwin, tfall0 (first STOP fall), period, ftmid, vmid and placed (the time of the
* first FT pulse placed in each window, 0 for none), and a finished transient, from the deck's
* own control block.
* The START edge is searched the same way and may belong to a later window, which the
* readout script tells from its time. Every measure is set up so that it cannot fail: a failed meas keeps its old value, and a
* second meas after a failure has crashed ngspice 45 here.
.control
let k = 0
while k lt nwin
  let tfall = tfall0 + k * period
  let tread = tfall + period + 30n
  meas tran tft when v(ft)=ftmid rise=1 from=$&tfall
  meas tran tstart when v(start)=vmid rise=1 from=$&tfall
  meas tran tstopr when v(stop)=vmid rise=1 from=$&tfall
  meas tran topen when v(xlogic.stop_late)=vmid fall=1 from=$&tfall
  meas tran b0 find v(code0) at=$&tread
  meas tran b1 find v(code1) at=$&tread
  meas tran b2 find v(code2) at=$&tread
  meas tran b3 find v(code3) at=$&tread
  meas tran b4 find v(code4) at=$&tread
  meas tran b5 find v(code5) at=$&tread
  meas tran b6 find v(code6) at=$&tread
  meas tran b7 find v(code7) at=$&tread
  meas tran b8 find v(code8) at=$&tread
  meas tran b9 find v(code9) at=$&tread
  meas tran b10 find v(code10) at=$&tread
  meas tran bhit find v(hit) at=$&tread
  meas tran bovf find v(ovf) at=$&tread
  let code = (b0 gt vmid) + 2*(b1 gt vmid) + 4*(b2 gt vmid) + 8*(b3 gt vmid) + 16*(b4 gt vmid)
  let code = code + 32*(b5 gt vmid) + 64*(b6 gt vmid) + 128*(b7 gt vmid) + 256*(b8 gt vmid)
  let code = code + 512*(b9 gt vmid) + 1024*(b10 gt vmid)
  let hitbit = bhit gt vmid
  let ovfbit = bovf gt vmid
  let tfall_ns = tfall * 1e9
  let trise_ns = tstopr * 1e9
  let topen_ns = topen * 1e9
  let tstart_ns = tstart * 1e9
  let tplaced = placed[k]
  if tplaced gt 0
    let tplaced_ns = tplaced * 1e9
    set placed_text = "$&tplaced_ns"
  else
    set placed_text = nan
  end
  if tft lt tstopr
    let tft_ns = tft * 1e9
    echo "window $&k $placed_text $&tft_ns $&tstart_ns $&tfall_ns $&topen_ns $&trise_ns $&code $&hitbit $&ovfbit"
  else
    echo "window $&k $placed_text nan $&tstart_ns $&tfall_ns $&topen_ns $&trise_ns $&code $&hitbit $&ovfbit"
  end
  let k = k + 1
end
.endc

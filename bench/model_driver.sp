* Clock driver phase trims and drift for the model
.include model_codes.inc

* Supply
Vdd vdd 0 {vdd}

* Deskewed strobe, 800 MHz through 50 ohm with 100 ps edges, as the deskew line's last stage gives
Vstrobe strobe_source 0 pulse(0 {vdd} 100p 100p 100p 525p 1.25n)
Rstrobe strobe_source in 50

* Carry the drift temperature into the control section
Vdrift drift_node 0 {drift_temperature}
Rdrift drift_node 0 1k

* Trim code pins, both outputs at the same code
Vphase_r2 phase_r2 0 0
Vphase_r1 phase_r1 0 0
Vphase_r0 phase_r0 0 0
Vphase_f2 phase_f2 0 0
Vphase_f1 phase_f1 0 0
Vphase_f0 phase_f0 0 0
Xdriver in phase_r2 phase_r1 phase_r0 phase_f2 phase_f1 phase_f0 outp outn vdd 0 clock_driver

* Load each output with a slicer's clock input, a demux4 clock input and 20 fF of wire
Xslicer_clock_r outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Xslicer_clock_f outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Cdemux_outp outp 0 5f
Cdemux_outn outn 0 5f
Cwire_outp outp 0 20f
Cwire_outn outn 0 20f

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply and the drift temperature
op
let supply = v(vdd)
let other = v(drift_node)
set supply_value = "$&supply"
set other_value = "$&other"
setplot const
let supply = $supply_value
let half = supply/2
destroy all
let code = 0

* Sweep the trim codes, outp's second rise against the input's second rise and outn's against its second fall
* outp rests low and outn high, so outn's second rise answers the input's second fall.
while code < 8
  setplot const
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vphase_r2 dc = $&level2
  alter vphase_r1 dc = $&level1
  alter vphase_r0 dc = $&level0
  alter vphase_f2 dc = $&level2
  alter vphase_f1 dc = $&level1
  alter vphase_f0 dc = $&level0
  tran 5p 3.4n 0 20p
  let in_rise = -1
  let in_fall = -1
  let outp_rise = -1
  let outn_rise = -1
  let rise_ps = -1
  let fall_ps = -1
  meas tran in_rise when v(in)=$&const.half rise=2
  meas tran in_fall when v(in)=$&const.half fall=2
  meas tran outp_rise when v(outp)=$&const.half rise=2
  meas tran outn_rise when v(outn)=$&const.half rise=2
  if (v(outp)[0] < const.half) and (v(outn)[0] > const.half)
    if outp_rise > in_rise
      let rise_ps = 1e12*(outp_rise - in_rise)
    end
    if outn_rise > in_fall
      let fall_ps = 1e12*(outn_rise - in_fall)
    end
  end
  set rise_value = "$&rise_ps"
  set fall_value = "$&fall_ps"
  set code_value = "$&const.code"
  setplot const
  destroy all
  echo "phase_rise_ps_$code_value = $rise_value"
  echo "phase_fall_ps_$code_value = $fall_value"
  let code = code + 1
end

* Repeat code 0 at the drift temperature
alter vphase_r2 dc = 0
alter vphase_r1 dc = 0
alter vphase_r0 dc = 0
alter vphase_f2 dc = 0
alter vphase_f1 dc = 0
alter vphase_f0 dc = 0
option temp = $other_value
tran 5p 3.4n 0 20p
let in_rise = -1
let outp_rise = -1
let drift_ps = -1
meas tran in_rise when v(in)=$&const.half rise=2
meas tran outp_rise when v(outp)=$&const.half rise=2
if outp_rise > in_rise
  let drift_ps = 1e12*(outp_rise - in_rise)
end
echo "phase_rise_drift_ps = $&drift_ps"
.endc
.end

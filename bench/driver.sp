* Clock driver phase trim bench

* Supply
Vsupply vdd 0 {vdd}

* Clock at 50 % with 100 ps edges through 200 ohm, as from a deskew line
* The 50 % crossings rise at 0.3 ns and fall at 0.925 ns, then every 1.25 ns.
Vclock clock_source 0 pulse(0 {vdd} 0.25n 100p 100p 525p 1.25n)
Rclock clock_source in 200
Cwire_in in 0 10f

* Trim codes, both outputs at the same code
Vphase_r2 phase_r2 0 dc 0
Vphase_r1 phase_r1 0 dc 0
Vphase_r0 phase_r0 0 dc 0
Vphase_f2 phase_f2 0 dc 0
Vphase_f1 phase_f1 0 dc 0
Vphase_f0 phase_f0 0 dc 0

* Driver under test
Xdriver in phase_r2 phase_r1 phase_r0 phase_f2 phase_f1 phase_f0 outp outn vdd 0 clock_driver

* Load each output as in dq_slice, a slicer's clock input, a demux4 and about 60 um of wire
* The slicer's clk pin drives only its clock inverter, so a copy of that inverter stands in for it,
* loaded by the gates of the slicer's tail and reset switches. The kit resistors of the slicer's
* trim ladders more than doubled the bench's run time and load no clock.
Cwire_outp outp 0 10f
Cwire_outn outn 0 10f
XMCP_r clkb_r outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN_r clkb_r outp 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_r vdd clkb_r vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
XMR_r 0 clkb_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP_f clkb_f outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN_f clkb_f outn 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_f vdd clkb_f vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
XMR_f 0 clkb_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Feed each demux4 a level that changes every cycle, as a slicer's q would
Vdata data 0 pulse(0 {vdd} 0.6n 50p 50p 1.2n 2.5n)
Xdemux_r data outp 0 0 0 qr3 qr2 qr1 qr0 clkr200 vdd 0 demux4
Xdemux_f data outn 0 0 0 qf3 qf2 qf1 qf0 clkf200 vdd 0 demux4

.control
set num_threads=1

* Read the supply
op
setplot const
let vdd_value = op1.v(vdd)
let half = vdd_value/2
let low_level = 0.1*vdd_value
let high_level = 0.9*vdd_value
destroy op1

* Create every value kept across runs while const is the current plot
let delays_p = vector(8)
let delays_n = vector(8)
let spacings = vector(8)
let edge_max = 0
let level = 0
let step = 0
let step_max = 0
let step_min = 1000
let range_p = 0
let range_n = 0
let range_least = 0
let cross_ps = 0

* Measure both outputs at every code, on the third clock period
* The third period starts 2.5 ns after the first edge, when the driver and its loads have settled.
echo sweeping the trim codes
let code = 0
while code < 8

  * Apply the code to both outputs
  let level = vdd_value*floor(code/4)
  alter vphase_r2 dc = $&level
  alter vphase_f2 dc = $&level
  let level = vdd_value*(floor(code/2) - 2*floor(code/4))
  alter vphase_r1 dc = $&level
  alter vphase_f1 dc = $&level
  let level = vdd_value*(code - 2*floor(code/2))
  alter vphase_r0 dc = $&level
  alter vphase_f0 dc = $&level

  tran 5p 4.1n 0 10p

  * Take the input and output crossings, intermediate measures to /dev/null
  meas tran in_rise when v(in)=$&half rise=3 > /dev/null
  meas tran in_fall when v(in)=$&half fall=3 > /dev/null
  meas tran p_rise when v(outp)=$&half rise=3 > /dev/null
  meas tran n_rise when v(outn)=$&half rise=3 > /dev/null
  meas tran p_rise_start when v(outp)=$&low_level rise=3 > /dev/null
  meas tran p_rise_end when v(outp)=$&high_level rise=3 > /dev/null
  meas tran n_rise_start when v(outn)=$&low_level rise=3 > /dev/null
  meas tran n_rise_end when v(outn)=$&high_level rise=3 > /dev/null
  meas tran p_fall_start when v(outp)=$&high_level fall=3 > /dev/null
  meas tran p_fall_end when v(outp)=$&low_level fall=3 > /dev/null
  meas tran n_fall_start when v(outn)=$&high_level fall=3 > /dev/null
  meas tran n_fall_end when v(outn)=$&low_level fall=3 > /dev/null

  * Keep the delays, the spacing and the slowest 10-90 % edge
  let delays_p[code] = 1e12*(p_rise - in_rise)
  let delays_n[code] = 1e12*(n_rise - in_fall)
  let spacings[code] = 1e12*(n_rise - p_rise)
  let edges = 1e12*vector(4)
  let edges[0] = 1e12*(p_rise_end - p_rise_start)
  let edges[1] = 1e12*(n_rise_end - n_rise_start)
  let edges[2] = 1e12*(p_fall_end - p_fall_start)
  let edges[3] = 1e12*(n_fall_end - n_fall_start)
  let edge_code = vecmax(edges)
  if edge_code > edge_max
    let edge_max = edge_code
  end
  let delay_p = delays_p[code]
  let delay_n = delays_n[code]
  set code_text = "$&code"
  echo outp_delay_code{$code_text}_ps = $&delay_p
  echo outn_delay_code{$code_text}_ps = $&delay_n
  let edge_rp = edges[0]
  let edge_rn = edges[1]
  let edge_fp = edges[2]
  let edge_fn = edges[3]
  echo code $&code, 10-90 % edges, outp rise $&edge_rp fall $&edge_fp, outn rise $&edge_rn fall $&edge_fn ps
  destroy $curplot
  let code = code + 1
end

* Summarise the steps and ranges of both outputs
let code = 1
while code < 8
  let step = delays_p[code] - delays_p[code - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let step = delays_n[code] - delays_n[code - 1]
  if step > step_max
    let step_max = step
  end
  if step < step_min
    let step_min = step
  end
  let code = code + 1
end
let range_p = delays_p[7] - delays_p[0]
let range_n = delays_n[7] - delays_n[0]
let range_least = range_p
if range_n < range_p
  let range_least = range_n
end
let early_p = delays_p[4] - delays_p[0]
let late_p = delays_p[7] - delays_p[4]
let early_n = delays_n[4] - delays_n[0]
let late_n = delays_n[7] - delays_n[4]
let early_least = early_p
if early_n < early_p
  let early_least = early_n
end
let late_least = late_p
if late_n < late_p
  let late_least = late_n
end
let spacing_code3 = spacings[3]
let spacing_code4 = spacings[4]
echo phase_range_ps = $&range_least
echo phase_early_ps = $&early_least
echo phase_late_ps = $&late_least
echo phase_step_max_ps = $&step_max
echo phase_step_min_ps = $&step_min
echo outp_outn_spacing_code3_ps = $&spacing_code3
echo outp_outn_spacing_code4_ps = $&spacing_code4
echo edge_max_ps = $&edge_max

* Set outp to code 7 and outn to code 0, and take the change of outn's delay
* The two paths share only the input, so this shows how far one output's code moves the other.
echo crossing the codes
alter vphase_r2 dc = $&vdd_value
alter vphase_r1 dc = $&vdd_value
alter vphase_r0 dc = $&vdd_value
alter vphase_f2 dc = 0
alter vphase_f1 dc = 0
alter vphase_f0 dc = 0
tran 5p 4.1n 0 10p
meas tran in_fall when v(in)=$&half fall=3 > /dev/null
meas tran n_rise when v(outn)=$&half rise=3 > /dev/null
let cross_ps = 1e12*(n_rise - in_fall) - delays_n[0]
echo phase_cross_ps = $&cross_ps
.endc
.end

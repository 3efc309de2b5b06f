* Phase detector flip on the master line
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp

* Supply
Vdd vdd 0 {vdd}

* Line and reference clocks, 800 MHz through 50 ohm with 50 ps edges
* Two sources stand in for the one ref node of master_dll, so that the timing run can move the reference alone.
Vline line_source 0 pulse(0 {vdd} 300p 50p 50p 575p 1.25n)
Vreference reference_source 0 pulse(0 {vdd} 300p 50p 50p 575p 1.25n)
Rline line_source ref 50
Rreference reference_source reference 50

* Load each source node as master_dll loads its one ref node, with the line input and the buffer input
Xdummy_buffer ref dummy_buffered vdd 0 clock_buffer
Xdummy_stage reference dummy_stage vbn vbp vdd 0 delay_stage

* DAC code pins, set by the code search
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Line, both clock buffers and the detector, as in master_dll
Xline ref line_out vbn vbp vdd 0 master_line
Xbuffer_line line_out fb vdd 0 clock_buffer
Xbuffer_reference reference ref_buffered vdd 0 clock_buffer
Cwire_fb fb 0 10f
Cwire_ref ref_buffered 0 10f
Xdetector ref_buffered fb early decided vdd 0 phase_detector
Cload_early early 0 5f
Cload_decided decided 0 5f

* Bias load of the slave, the spine and eight deskew lines, held static, as in model_master
Xbias 0 bias_out vbn vbp vdd 0 delay_stage scale=96

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

.control
set num_threads=1

* Read the supply
op
let supply = v(vdd)
set supply_value = "$&supply"
setplot const
let supply = $supply_value
let half = supply/2
let period = 1.25n
destroy all
let code = 0

* Bisect the code between code 0 (taken as late) and code 63 (taken as early), reference unshifted
* The decision read is the last before the run ends, on the line's second output edge after rest or a later one.
* A code at which fb no longer swings across the rails in the last period gives no decision and counts as late,
* as the loop reads a silent detector.
let code_late = 0
let code_early = 63
while code_early - code_late > 1
  setplot const
  let code = floor((code_late + code_early)/2)
  let level5 = supply*(floor(code/32) - 2*floor(code/64))
  let level4 = supply*(floor(code/16) - 2*floor(code/32))
  let level3 = supply*(floor(code/8) - 2*floor(code/16))
  let level2 = supply*(floor(code/4) - 2*floor(code/8))
  let level1 = supply*(floor(code/2) - 2*floor(code/4))
  let level0 = supply*(code - 2*floor(code/2))
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0
  tran 5p 4.2n 0 20p
  meas tran top max v(fb) from=2.95n to=4.2n
  meas tran bottom min v(fb) from=2.95n to=4.2n
  let decision = v(early)[length(v(early)) - 1]
  let toggling = (top gt 0.75*const.supply) and (bottom lt 0.25*const.supply)
  let found_early = toggling and (decision gt const.half)
  set early_value = "$&found_early"
  setplot const
  destroy all
  if $early_value > 0.5
    let code_early = code
  else
    let code_late = code
  end
end

* Time the line, both buffers and the decided flag at the first early code, with the reference 100 ps late
* The shift keeps the decision clear of the flip, where the latch resolves slowly.
let code = code_early
let level5 = supply*(floor(code/32) - 2*floor(code/64))
let level4 = supply*(floor(code/16) - 2*floor(code/32))
let level3 = supply*(floor(code/8) - 2*floor(code/16))
let level2 = supply*(floor(code/4) - 2*floor(code/8))
let level1 = supply*(floor(code/2) - 2*floor(code/4))
let level0 = supply*(code - 2*floor(code/2))
alter vcode5 dc = $&level5
alter vcode4 dc = $&level4
alter vcode3 dc = $&level3
alter vcode2 dc = $&level2
alter vcode1 dc = $&level1
alter vcode0 dc = $&level0
alter @vreference[pulse] = [ 0 $&supply 400p 50p 50p 575p 1.25n ]
tran 2p 4.2n 0 10p
let line_in = -1
let line_edge = -1
let line_low = -1
let line_high = -1
let fb_edge = -1
let reference_edge = -1
let reference_low = -1
let reference_high = -1
let buffered_edge = -1
let decided_edge = -1
let low_level = 0.2*const.supply
let high_level = 0.8*const.supply
meas tran line_in when v(ref)=$&const.half rise=2
meas tran line_edge when v(line_out)=$&const.half rise=1 td=$&line_in
meas tran line_low when v(line_out)=$&low_level rise=1 td=$&line_in
meas tran line_high when v(line_out)=$&high_level rise=1 td=$&line_low
meas tran fb_edge when v(fb)=$&const.half rise=1 td=$&line_edge
meas tran reference_edge when v(reference)=$&const.half rise=1 td=$&line_in
meas tran reference_low when v(reference)=$&low_level rise=1 td=$&line_in
meas tran reference_high when v(reference)=$&high_level rise=1 td=$&reference_low
meas tran buffered_edge when v(ref_buffered)=$&const.half rise=1 td=$&reference_edge
meas tran decided_edge when v(decided)=$&const.half cross=1 td=$&fb_edge
let line_delay_ps = 1e12*(line_edge - line_in)
let line_buffer_ps = 1e12*(fb_edge - line_edge)
let reference_buffer_ps = 1e12*(buffered_edge - reference_edge)
let line_rise_ps = 1e12*(line_high - line_low)
let reference_rise_ps = 1e12*(reference_high - reference_low)
let resolve_ps = 1e12*(decided_edge - fb_edge)
let ends = (const.code_early lt 63) and (const.code_late gt 0)
if ends
  echo "pd_flip_code = $&const.code"
  echo "pd_line_delay_ps = $&line_delay_ps"
  echo "pd_resolve_ps = $&resolve_ps"
  echo "line_buffer_ps = $&line_buffer_ps"
  echo "reference_buffer_ps = $&reference_buffer_ps"
  echo "line_rise_ps = $&line_rise_ps"
  echo "reference_rise_ps = $&reference_rise_ps"
else
  echo "the detector's code search ended on code 0 or code 63"
end
.endc
.end

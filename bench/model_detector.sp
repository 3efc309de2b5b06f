* Phase detector flip on the master line
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp

* Supply
Vdd vdd 0 {vdd}

* Line and reference clocks, 800 MHz through 50 ohm with 50 ps edges
* Two sources stand in for the one ref node of master_dll, so that the timing run can move the reference alone.
* Start them high, so that the inverting replica's output rises one stage after 300 ps, where the clocks rose without it.
Vline line_source 0 pulse({vdd} 0 300p 50p 50p 575p 1.25n)
Vreference reference_source 0 pulse({vdd} 0 300p 50p 50p 575p 1.25n)
Rline line_source ref 50
Rreference reference_source reference 50

* Replica stage on each source, as master_dll's one replica drives the line and the reference buffer
Xreplica_line ref line_in vbn vbp vdd 0 replica_stage
Xreplica_reference reference reference_in vbn vbp vdd 0 replica_stage

* Load each replica as master_dll loads its one, with the line's first stage and the reference buffer
Xdummy_buffer line_in dummy_buffered vdd 0 clock_buffer
Xdummy_stage reference_in dummy_stage vbn vbp vdd 0 delay_stage

* DAC code pins, set by the code search
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Line, its dummy next stage, both clock buffers and the detector, as in master_dll
Xline line_in line_out vbn vbp vdd 0 master_line
Xline_next line_out line_next vbn vbp vdd 0 delay_stage
Xside reference_in line_out early decided vdd 0 detector_side
Cload_early early 0 5f
Cload_decided decided 0 5f

* No bias load beside the master line's own
* The slave and deskew lines take slave_bias, a DAC of their own, so the master's DAC carries only the
* master line, the replica stage and the dummy next stage.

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
  meas tran top max v(xside.line_buffered) from=2.95n to=4.2n
  meas tran bottom min v(xside.line_buffered) from=2.95n to=4.2n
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
alter @vreference[pulse] = [ $&supply 0 400p 50p 50p 575p 1.25n ]
tran 2p 4.2n 0 10p
let line_start = -1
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
meas tran line_start when v(line_in)=$&const.half rise=2

* Follow the edge stage by stage, since the line near its lock can be longer than T
set edge_value = "$&line_start"
let stage = 1
while stage le 7
  let following = -1
  if stage eq 2*floor(stage/2)
    meas tran following when v(xline.t$&stage)=$&const.half rise=1 td=$edge_value
  else
    meas tran following when v(xline.t$&stage)=$&const.half fall=1 td=$edge_value
  end
  set edge_value = "$&following"
  let stage = stage + 1
end
meas tran line_edge when v(line_out)=$&const.half rise=1 td=$edge_value
meas tran line_low when v(line_out)=$&low_level rise=1 td=$edge_value
meas tran line_high when v(line_out)=$&high_level rise=1 td=$&line_low
meas tran fb_edge when v(xside.line_buffered)=$&const.half rise=1 td=$&line_edge
meas tran reference_edge when v(reference_in)=$&const.half rise=1 td=$&line_start
meas tran reference_low when v(reference_in)=$&low_level rise=1 td=$&line_start
meas tran reference_high when v(reference_in)=$&high_level rise=1 td=$&reference_low
meas tran buffered_edge when v(xside.ref_buffered)=$&const.half rise=1 td=$&reference_edge
meas tran decided_edge when v(decided)=$&const.half cross=1 td=$&fb_edge
let line_delay_ps = 1e12*(line_edge - line_start)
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

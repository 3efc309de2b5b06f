* Master DLL with its loop, from a supply ramp and reset
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp

* Ramp the supply from 0 to vdd in 50 ns
Vdd vdd 0 pwl(0 0 50n {vdd})

* Reference clock, 800 MHz through 50 ohm with 50 ps edges
Vclk clk 0 pulse(0 {vdd} 100p 50p 50p 575p 1.25n)
Rclk clk ref 50

* Release the reset at 150 ns
Vrst rst 0 pwl(0 0 150n 0 150.1n {vdd})

* Master line, detector and DAC
Xdll ref code5 code4 code3 code2 code1 code0 early decided vbn vbp vdd 0 master_dll

* Wires from the detector to the loop logic
Cearly early 0 5f
Cdecided decided 0 5f

* No bias load beside master_dll's own
* The slave and deskew lines take slave_bias, a DAC of their own, so the master's DAC carries only the
* master line, the replica stage and the dummy next stage, all inside master_dll.

* Bridges with 10 ps delays in place of XSPICE's 1 ns defaults
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)
Ain [ref rst early decided] [ref_d rst_d early_d decided_d] to_logic

* Loop logic in Icarus, built by bench/dll_build.sh before the transient
* Inputs and outputs follow the ports of dll_bench, each vector's most significant bit first.
* Give the outputs 100 ps, ten times the longest time step, so that d_cosim never cuts back an
* accepted step. A cut step replays inputs behind Icarus's time and logs a time reversal.
* The word clock stays inside the logic. Its bridge set two time points every 5 ns and fed nothing.
Aloop [ref_d rst_d early_d decided_d] [code5_d code4_d code3_d code2_d code1_d code0_d locked_d range_d hold_d finished_d] dll_logic
.model dll_logic d_cosim simulation="ivlng" sim_args=["dll_bench"] delay=100p
Aout [code5_d code4_d code3_d code2_d code1_d code0_d locked_d range_d hold_d finished_d] [code5 code4 code3 code2 code1 code0 locked range_error hold finished] to_analog

* Solve with KLU
* The transient starts from a supply at 0 V, so its operating point needs no gmin stepping.
.option klu

* Save only the nodes that the measures read
.save v(vdd) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(locked) v(range_error) v(hold) v(finished)
.save v(xdll.xdac.sense) v(xdll.xdac.top) v(xdll.xdac.kick)
.save v(xdll.line_in) v(xdll.xline.t1) v(xdll.xline.t2) v(xdll.xline.t3) v(xdll.xline.t4)
.save v(xdll.xline.t5) v(xdll.xline.t6) v(xdll.xline.t7) v(xdll.line_out)
.save v(xdll.xdetector_side.ref_buffered) v(xdll.xdetector_side.line_buffered) v(xdll.xdetector_side.ref_shifted)

.control
set num_threads=1

* Build the logic, and stop here if the build failed
shell sh $ROOT/bench/dll_build.sh $ROOT
source dll_built.cmd
remcirc

* Keep the analog truncation tolerance of the other benches.
* XSPICE drops trtol from 7 to 1 when a deck holds A devices, which about doubles the time points here.
set xtrtol=7

* Create the values that the reference's circuit fills
let sense_nominal = 0
let sense_high = 0
let sense_low = 0
let aux_supply = 0
let level = 0

* Run from the ramp through lock, one microsecond of tracking and the hold at code 0
* Stop once the hold has ended, or at 2.8 us, which still leaves a lock at the row's 1500 ns
* after the 150 ns reset its microsecond of tracking and its hold.
echo "dll: transient from the ramp until the hold ends"
stop when v(finished) > 0.9
* Hold the step to 10 ps, since 50 ps steps moved the master's delay at one code by up to 15 ps and the
* detector's lead by up to 22 ps, and one code then read both ways (master DLL design notes).
tran 10p 2.8u 0 10p
delete all

* Read the supply and the reset release
meas tran supply find v(vdd) at=140n
let half = supply/2
let reset_at = 150.1e-9
let codev = (32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0))/supply
let headroom = v(xdll.xdac.top) - v(xdll.xdac.sense)

* Find the reference's start
meas tran sense_final find v(xdll.xdac.sense) at=145n
let sense_start = 0.9*sense_final
meas tran reference_start when v(xdll.xdac.sense)=$&sense_start rise=1

* Follow one edge through the line at code 63, each stage being shorter than T/2
* The line starts at the replica stage's output, line_in.
meas tran edge_start when v(xdll.line_in)=$&half rise=1 td=120n
set tprev = "$&edge_start"
meas tran tnext when v(xdll.xline.t1)=$&half fall=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t2)=$&half rise=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t3)=$&half fall=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t4)=$&half rise=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t5)=$&half fall=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t6)=$&half rise=1 td=$tprev
set tprev = "$&tnext"
meas tran tnext when v(xdll.xline.t7)=$&half fall=1 td=$tprev
set tprev = "$&tnext"
meas tran shortest_end when v(xdll.line_out)=$&half rise=1 td=$tprev
let delay_min_ps = (shortest_end - edge_start)*1e12

* Find the lock and the code there
meas tran locked_at when v(locked)=$&half rise=1
let lock_ns = (locked_at - reset_at)*1e9
let settled_at = locked_at + 5e-9
meas tran lock_code find codev at=$&settled_at

* Read the span of codes and the follower over the microsecond after lock
let window_end = locked_at + 1e-6
meas tran code_high max codev from=$&locked_at to=$&window_end
meas tran code_low min codev from=$&locked_at to=$&window_end
meas tran follower avg headroom from=$&locked_at to=$&window_end
meas tran startup_gate avg v(xdll.xdac.kick) from=$&locked_at to=$&window_end
let dither_span_codes = code_high - code_low + 1

* Check that the line toggles at code 0, held 40 ns to settle
meas tran hold_at when v(hold)=$&half rise=1
let probe_from = hold_at + 40e-9
let probe_to = hold_at + 75e-9
meas tran longest_high max v(xdll.line_out) from=$&probe_from to=$&probe_to
meas tran longest_low min v(xdll.line_out) from=$&probe_from to=$&probe_to
let longest_code_toggles = (longest_high gt 0.75*supply) and (longest_low lt 0.25*supply)

* Print the figures
let follower_headroom_mv = follower*1e3
let startup_gate_mv = startup_gate*1e3
let reference_start_ns = reference_start*1e9
meas tran range_flag max v(range_error)
let range_error_seen = range_flag gt half
echo "lock_ns = $&lock_ns"
echo "lock_code = $&lock_code"
echo "dither_span_codes = $&dither_span_codes"
echo "follower_headroom_mv = $&follower_headroom_mv"
echo "startup_gate_mv = $&startup_gate_mv"
echo "reference_start_ns = $&reference_start_ns"
echo "delay_min_ps = $&delay_min_ps"
echo "longest_code_toggles = $&longest_code_toggles"
echo "range_error_seen = $&range_error_seen"

* Time the line and both buffers at each update through the microsecond after lock
* Each update's edge leaves the replica 30 ns after the code step, on a settled bias, as the loop's
* detector window opens. The loop updates every 60 ns, so the 17th update is the last before the hold at
* code 0, which starts 1.02 us after lock. The line's edge is followed stage by stage, and each buffer's
* delay is taken on its rising output, the edge the detector reads.
let period = 1.25e-9
let update_period = 60e-9
let updates = 17
let master_sum = 0
let master_low = 1e6
let master_high = 0
let reference_sum = 0
let line_sum = 0
let difference_worst = 0
let shift_sum = 0
let update = 0
while update < updates
  let sample_at = locked_at + update*update_period + 30e-9
  meas tran code_sample find codev at=$&sample_at
  meas tran line_start when v(xdll.line_in)=$&half rise=1 td=$&sample_at
  set tprev = "$&line_start"
  meas tran tnext when v(xdll.xline.t1)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t2)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t3)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t4)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t5)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t6)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t7)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran line_end when v(xdll.line_out)=$&half rise=1 td=$tprev
  let line_from = line_start - 300e-12
  let end_from = line_end - 300e-12

  * Take each delay as one trig and targ measure
  * A when measure keeps seven digits of its absolute time, 1 ps after 1 us, and a measure misses a
  * crossing inside the time step that holds its start. Each search therefore starts 300 ps before
  * the edge, where its signal is low. The shifted reference is searched from there too, because
  * at ff it crosses close to the reference buffer's own crossing.
  meas tran master_delay trig v(xdll.line_in) val=$&half rise=1 td=$&line_from targ v(xdll.line_out) val=$&half rise=1 td=$&end_from
  meas tran reference_delay trig v(xdll.line_in) val=$&half rise=1 td=$&line_from targ v(xdll.xdetector_side.ref_buffered) val=$&half rise=1 td=$&line_from
  meas tran line_delay trig v(xdll.line_out) val=$&half rise=1 td=$&end_from targ v(xdll.xdetector_side.line_buffered) val=$&half rise=1 td=$&end_from
  meas tran shift_delay trig v(xdll.xdetector_side.ref_buffered) val=$&half rise=1 td=$&line_from targ v(xdll.xdetector_side.ref_shifted) val=$&half rise=1 td=$&line_from
  let master_ps = master_delay*1e12
  let reference_ps = reference_delay*1e12
  let line_ps = line_delay*1e12
  let difference_ps = line_ps - reference_ps
  let shift_ps = shift_delay*1e12
  let shift_sum = shift_sum + shift_ps
  let master_sum = master_sum + master_ps
  let reference_sum = reference_sum + reference_ps
  let line_sum = line_sum + line_ps
  if master_ps < master_low
    let master_low = master_ps
  end
  if master_ps > master_high
    let master_high = master_ps
  end
  if abs(difference_ps) > abs(difference_worst)
    let difference_worst = difference_ps
  end
  let sample_ns = sample_at*1e9
  echo "dll: code $&code_sample at $&sample_ns ns, master $&master_ps ps, buffers $&reference_ps (reference) and $&line_ps (line) ps, shift buffer $&shift_ps ps"
  let update = update + 1
end

* Print the lock point against T, the tap and both buffers, averaged over the updates
let master_minus_period_ps = master_sum/updates - period*1e12
let master_minus_period_low_ps = master_low - period*1e12
let master_minus_period_high_ps = master_high - period*1e12
let tap_ps = master_sum/updates/8
let buffer_reference_ps = reference_sum/updates
let buffer_line_ps = line_sum/updates
let buffer_difference_ps = difference_worst
let shift_buffer_ps = shift_sum/updates
echo "master_minus_period_ps = $&master_minus_period_ps"
echo "master_minus_period_low_ps = $&master_minus_period_low_ps"
echo "master_minus_period_high_ps = $&master_minus_period_high_ps"
echo "tap_ps = $&tap_ps"
echo "buffer_reference_ps = $&buffer_reference_ps"
echo "buffer_line_ps = $&buffer_line_ps"
echo "buffer_difference_ps = $&buffer_difference_ps"
echo "shift_buffer_ps = $&shift_buffer_ps"

* Follow one edge through the line at code 0 when it toggles
if longest_code_toggles
  meas tran edge_start when v(xdll.line_in)=$&half rise=1 td=$&probe_from
  set tprev = "$&edge_start"
  meas tran tnext when v(xdll.xline.t1)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t2)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t3)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t4)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t5)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t6)=$&half rise=1 td=$tprev
  set tprev = "$&tnext"
  meas tran tnext when v(xdll.xline.t7)=$&half fall=1 td=$tprev
  set tprev = "$&tnext"
  meas tran longest_end when v(xdll.line_out)=$&half rise=1 td=$tprev
  let delay_max_ps = (longest_end - edge_start)*1e12
  echo "delay_max_ps = $&delay_max_ps"
end

* Read the reference at vdd and at +-5 % on operating points of a DAC in its own circuit
* A second DAC in the transient cost its 26 devices at every time point.
echo "dll: reference at vdd and +-5 %"
source dll_reference.cir
op
let aux_supply = v(nominal)
let sense_nominal = v(xaux.sense)
destroy $curplot
let level = 1.05*aux_supply
alter vaux dc = $&level
op
let sense_high = v(xaux.sense)
destroy $curplot
let level = 0.95*aux_supply
alter vaux dc = $&level
op
let sense_low = v(xaux.sense)
destroy $curplot
let reference_change_high_pct = (sense_high/sense_nominal - 1)*100
let reference_change_low_pct = (sense_low/sense_nominal - 1)*100
echo "reference_change_high_pct = $&reference_change_high_pct"
echo "reference_change_low_pct = $&reference_change_low_pct"
.endc

.end

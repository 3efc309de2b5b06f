* Supply droop bench of one DQ and the clock supply
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/strobe_path.sp
.include $ROOT/spice/deskew_line.sp
* The deck finds the code at which the master's detector flips, as the loop locks, and times DQ1's slicer clocks
* from the DQS pads and its data from the pad to the preamp's output at that code. It then lowers three supplies by
* 20 mV, one case each.
*   vdd_dq     the DQ's front end and its slicers' clock inputs
*   vdd_clock  the DQ's deskew line and clock driver alone, as an IR drop along the clock supply to one DQ would
*   both clock supplies, vdd_clock and vdd_byte (the DAC, the master line and detector, the strobe path and the
*              other deskew lines), before the loop relocks and after it, at the detector's flip code on the
*              lowered supply
* One control_dac biases the master, the slave line and the deskew lines, as in master_dll today. A design with
* a bias of its own for the slave and deskew lines must move that DAC onto vdd_byte beside the master's.

* Supplies
Vdq vdd_dq 0 {vdd}
Vclock vdd_clock 0 {vdd}
Vbyte vdd_byte 0 {vdd}

* 800 MHz reference through 50 ohm, from a clock outside the byte's clock supply
Vreference reference_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rreference reference_source reference 50

* Master DLL at the code of the search, each bit a static level from the logic's supply
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdll reference code5 code4 code3 code2 code1 code0 early decided vbn vbp vdd_byte 0 master_dll
Cearly early 0 5f
Cdecided decided 0 5f

* Hold the bias at the DAC's operating point on 100 pF each, as the model's path deck does
* A burst's first strobe edges kick the DAC's outputs, which then recover over tens of nanoseconds. The loop and
* the trained lane work on the recovered bias, so the deck compares settled bias against settled bias. The
* capacitors also stand for the gate load of the stages that the deck leaves out.
Chold_n vbn 0 100p
Chold_p vbp 0 100p

* DQS through the 40 ohm drivers with 80 ps edges, toggling from 0.1 ns in the timing runs
Vdqs_t dqs_t_source 0 pulse(0 {vddq} 0.1n 80p 80p 545p 1.25n)
Vdqs_c dqs_c_source 0 pulse({vddq} 0 0.1n 80p 80p 545p 1.25n)
Rdqs_t dqs_t_source dqs_t 40
Rdqs_c dqs_c_source dqs_c 40
Cdram_t dqs_t 0 200f
Cdram_c dqs_c 0 200f

* Strobe path at slave tap 1, gate open and the receiver's idle offset released
Vlow low 0 0
Vhigh high 0 {vdd}
Xstrobe dqs_t dqs_c high low low low high spine vbn vbp vdd_byte 0 strobe_path

* The other seven deskew lines, each modelled by its first two stages as in the lane
Xother_first0 spine other_first0 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second0 other_first0 other_second0 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first1 spine other_first1 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second1 other_first1 other_second1 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first2 spine other_first2 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second2 other_first2 other_second2 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first3 spine other_first3 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second3 other_first3 other_second3 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first4 spine other_first4 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second4 other_first4 other_second4 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first5 spine other_first5 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second5 other_first5 other_second5 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_first6 spine other_first6 vbn vbp vdd_byte 0 delay_stage scale=4
Xother_second6 other_first6 other_second6 vbn vbp vdd_byte 0 delay_stage scale=4

* DQ1's deskew line at code 16 and clock driver at trim code 4 on both outputs, on vdd_clock as in dq_slice
Xdeskew spine high low low low low strobe_late vbn vbp vdd_clock 0 deskew_line
Xdriver strobe_late high low low high low low clkr clkf vdd_clock 0 clock_driver
Cwire_clkr clkr 0 10f
Cwire_clkf clkf 0 10f

* Data as a clock pattern through the 40 ohm driver at the DRAM's supply, crossings every 625 ps from 0.64 ns
Vdata data_source 0 pulse(0 {vddq} 0.6n 80p 80p 545p 1.25n)
Rdata data_source pad 40
Xpad pad pad_in vdd_dq 0 pad_rx

* Vref at code 28 and the preamp, on the DQ's supply
Xladder low high high high low low vref vdd_dq 0 vref_ladder
Xpreamp pad_in vref low outp outn vdd_dq 0 preamp
Cwire_outp outp 0 8f
Cwire_outn outn 0 8f

* Load each clock with a copy of a slicer's clock inverter and the gates it drives, as in the driver bench, on the DQ's
* supply as the slicers are. Whole slicers with their trim ladders made the deck five times slower.
XMCP_r clkb_r clkr vdd_dq vdd_dq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN_r clkb_r clkr 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_r vdd_dq clkb_r vdd_dq vdd_dq sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
XMR_r 0 clkb_r 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCP_f clkb_f clkf vdd_dq vdd_dq sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMCN_f clkb_f clkf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_f vdd_dq clkb_f vdd_dq vdd_dq sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
XMR_f 0 clkb_f 0 0 sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Use the KLU solver, which runs these decks many times faster than the default one, and Gear integration
* With the trapezoidal rule a run at tt took 7.7 Newton iterations a time point and a run 20 mV low 13.8, against
* 4.1 and 4.2 with Gear, which halved to quartered the time of each run.
.option klu method=gear

.control
set num_threads=1

* Read the supply
op
setplot const
let vdd_value = op1.v(vdd_dq)
let vddq_value = op1.v(dqs_c_source)
destroy op1

* Create every value kept across runs while const is the current plot
let nominal_run = vector(64)*0
let nominal_early = vector(64)*0
let nominal_rise = vector(64)*0
let nominal_fall = vector(64)*0
let nominal_master = vector(64)*0
let nominal_timed = vector(64)*0
let low_run = vector(64)*0
let low_early = vector(64)*0
let low_rise = vector(64)*0
let low_fall = vector(64)*0
let low_master = vector(64)*0
let low_timed = vector(64)*0
let data_nominal = 0
let data_low = 0
let dq_rise = 0
let dq_fall = 0
let dq_timed = 0
let alone_rise = 0
let alone_fall = 0
let alone_timed = 0
let found_early = 0
let timed = 0
let clock_rise = 0
let clock_fall = 0
let master_lag = 0
let data_delay = 0
let code = 0
let rest = 0
let level = 0
let phase = 0
let dq_value = 0
let clock_value = 0
let byte_value = 0
let code_late = 0
let code_early = 63
let flip_nominal = -1
let flip_low = -1
let runs = 0
let strobe_start = 0
let run_end = 0
let window = 0
let next_phase = 0
let max_step = 0
let jump = 0

* Run the cases one after another
* Phase 0 bisects the flip code on nominal supplies, between code 0 (taken as late) and code 63 (taken as
* early), with the strobe held low so that only the master toggles. Phase 1 walks from that code with both clock
* supplies 20 mV low until the detector flips between two neighbouring codes, timing the slicer clocks in each
* run. Phase 2 times the slicer clocks at the nominal flip code, and phases 3 and 4 lower vdd_dq and then
* vdd_clock alone there.
while phase < 5

  * Choose the code, the supplies and the strobe of this run
  let dq_value = vdd_value - 0.02*(phase = 3)
  let clock_value = vdd_value - 0.02*((phase = 1) or (phase = 4))
  let byte_value = vdd_value - 0.02*(phase = 1)
  if phase = 0
    let code = floor((code_late + code_early)/2)
  end
  alter vdq dc = $&dq_value
  alter vclock dc = $&clock_value
  alter vbyte dc = $&byte_value
  let strobe_start = 0.1e-9 + 100e-9*(phase = 0)
  let run_end = 6.4e-9 - 2.2e-9*(phase = 0)
  let window = run_end - 1.25e-9
  alter @vdqs_t[pulse] = [ 0 $&vddq_value $&strobe_start 80p 80p 545p 1.25n ]
  alter @vdqs_c[pulse] = [ $&vddq_value 0 $&strobe_start 80p 80p 545p 1.25n ]

  * Apply the DAC code
  let rest = code
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode0 dc = $&level
  let rest = floor(rest/2)
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode1 dc = $&level
  let rest = floor(rest/2)
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode2 dc = $&level
  let rest = floor(rest/2)
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode3 dc = $&level
  let rest = floor(rest/2)
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode4 dc = $&level
  let rest = floor(rest/2)
  let level = vdd_value*(rest - 2*floor(rest/2))
  alter vcode5 dc = $&level

  * Run with a 1 ps first step
  * With a 10 ps step about one run in five stopped at its first time point with "Timestep too small" on a pad's
  * ESD diode (code 18 at tt, on its own deck as well). A 1 ps step carried that run through.
  let max_step = 10e-12 + 10e-12*(phase = 0)
  tran 1p $&run_end 0 $&max_step
  if time[length(time) - 1] lt (const.run_end - 1e-12)
    echo droop: a run stopped, phase $&const.phase code $&const.code
    setplot const
    let phase = 9
  end
  if phase > 8
    break
  end

  * Read the detector's last decision
  * A code at which the buffered line no longer swings across the rails in the last period gives no decision and
  * counts as late, as the loop reads a silent detector.
  let half_dq = const.dq_value/2
  let half_byte = const.byte_value/2
  meas tran line_top max v(xdll.xdetector_side.line_buffered) from=$&const.window to=$&const.run_end > /dev/null
  meas tran line_bottom min v(xdll.xdetector_side.line_buffered) from=$&const.window to=$&const.run_end > /dev/null
  let decision = v(early)[length(v(early)) - 1]
  let toggling = (line_top gt 1.5*half_byte) and (line_bottom lt 0.5*half_byte)
  let run_early = toggling and (decision gt half_byte)
  set early_text = "$&run_early"

  * Time the master as the detector sees it, from the reference's second edge
  set master_text = "0"
  if toggling > 0.5
    meas tran reference_edge when v(reference)=$&half_dq rise=2 > /dev/null
    meas tran buffered_edge when v(xdll.xdetector_side.ref_buffered)=$&half_byte rise=1 td=$&reference_edge > /dev/null
    meas tran line_edge when v(xdll.line_out)=$&half_byte rise=1 td=$&reference_edge > /dev/null
    meas tran fed_edge when v(xdll.xdetector_side.line_buffered)=$&half_byte rise=1 td=$&line_edge > /dev/null
    let value = fed_edge - buffered_edge
    set master_text = "$&value"
  end

  * Time the third edges, when the loads have settled, where both slicer clocks rise three times
  * A slow code can delay the clock by more than a period, so each delay pairs the same edge in every run. The
  * slicer clocks are timed where they cross half the slicers' supply, as their clock inverters see it.
  let points = length(v(clkr))
  let rise_count = mean((v(clkr)[1,points-1] gt half_dq)*(v(clkr)[0,points-2] le half_dq))*(points - 1)
  let fall_count = mean((v(clkf)[1,points-1] gt half_dq)*(v(clkf)[0,points-2] le half_dq))*(points - 1)
  let run_timed = (rise_count gt 2.5) and (fall_count gt 2.5)
  set timed_text = "$&run_timed"
  set rise_text = "0"
  set fall_text = "0"
  set data_text = "0"
  if run_timed > 0.5
    meas tran dqs_rise when v(dqs_t)=v(dqs_c) rise=3 > /dev/null
    meas tran dqs_fall when v(dqs_t)=v(dqs_c) fall=3 > /dev/null
    meas tran clkr_edge when v(clkr)=$&half_dq rise=3 > /dev/null
    meas tran clkf_edge when v(clkf)=$&half_dq rise=3 > /dev/null
    meas tran pad_edge when v(pad)=v(vref) rise=3 > /dev/null
    meas tran output_edge when v(outp)=v(outn) rise=3 > /dev/null
    let value = clkr_edge - dqs_rise
    set rise_text = "$&value"
    let value = clkf_edge - dqs_fall
    set fall_text = "$&value"
    let value = output_edge - pad_edge
    set data_text = "$&value"
  end
  setplot const
  destroy all
  let runs = runs + 1
  let found_early = $early_text
  let timed = $timed_text
  let clock_rise = $rise_text
  let clock_fall = $fall_text
  let master_lag = $master_text
  let data_delay = $data_text
  echo droop run $&runs: phase $&phase code $&code early $&found_early timed $&timed

  * Keep this run's figures
  if phase = 0
    let nominal_run[code] = 1
    let nominal_early[code] = found_early
    let nominal_master[code] = master_lag
  end
  if phase = 1
    let low_run[code] = 1
    let low_early[code] = found_early
    let low_timed[code] = timed
    let low_rise[code] = clock_rise
    let low_fall[code] = clock_fall
    let low_master[code] = master_lag
  end
  if phase = 2
    let nominal_timed[code] = timed
    let nominal_rise[code] = clock_rise
    let nominal_fall[code] = clock_fall
    let data_nominal = data_delay
  end
  if phase = 3
    let dq_rise = clock_rise
    let dq_fall = clock_fall
    let dq_timed = timed
    let data_low = data_delay
  end
  if phase = 4
    let alone_rise = clock_rise
    let alone_fall = clock_fall
    let alone_timed = timed
  end

  * Step the search
  * On the lowered supplies the flip lies between a late code and the early code above it. The walk moves down
  * from an early code and up from a late one until both sides of the flip have been run. Its first step is the
  * master's move in codes, rounded, so that a move of several codes at ss_cold costs no run a code.
  let next_phase = phase + 1
  if phase = 0
    if found_early > 0.5
      let code_early = code
    else
      let code_late = code
    end
    let next_phase = 0
    if code_early - code_late < 1.5
      let flip_nominal = code_early
      let next_phase = 1
      let code = flip_nominal
    end
  end
  if phase = 1
    let next_phase = 1
    let jump = 1
    if (code = flip_nominal) and (nominal_master[code - 1] > 0) and (master_lag > 0)
      let jump = floor(abs((master_lag - nominal_master[code])/(nominal_master[code - 1] - nominal_master[code])) + 0.5)
      if jump < 1
        let jump = 1
      end
    end
    if found_early > 0.5
      if code < 0.5
        let flip_low = 0
      else
        if low_run[code - 1] > 0.5
          let flip_low = code
        else
          let code = code - jump
        end
      end
    else
      if code > 62.5
        let flip_low = 64
      else
        if low_run[code + 1] > 0.5
          let flip_low = code + 1
        else
          let code = code + jump
        end
      end
    end
    if code > 63
      let code = 63
    end
    if code < 0
      let code = 0
    end
    if (flip_low ge 0) or (abs(code - flip_nominal) gt 8)
      let next_phase = 2
      let code = flip_nominal
    end
  end
  let phase = next_phase
end

* Check that every figure has its runs
let flip = flip_nominal
let relock = flip_low
let complete = (flip gt 0.5) and (flip lt 62.5) and (relock gt 0.5) and (relock lt 63.5) and dq_timed and alone_timed
if complete > 0.5
  let complete = nominal_timed[flip] and nominal_run[flip - 1] and low_timed[flip] and low_timed[relock]
end
if complete < 0.5
  echo droop: the flip search or a timing run did not complete, nominal flip $&flip_nominal, lowered $&flip_low
else

  * Print the flip codes and the DQ supply case
  * The data path's move is subtracted from the clock's, so a positive sampling shift samples later in the bit.
  let rise_shift = 1e12*(dq_rise - nominal_rise[flip])
  let fall_shift = 1e12*(dq_fall - nominal_fall[flip])
  let clock_shift = rise_shift
  if abs(fall_shift) > abs(rise_shift)
    let clock_shift = fall_shift
  end
  let data_shift = 1e12*(data_low - data_nominal)
  let sampling_shift = clock_shift - data_shift
  echo flip_code = $&flip
  echo flip_code_clock_droop = $&relock
  echo droop_clock_shift_ps = $&clock_shift
  echo droop_data_shift_ps = $&data_shift
  echo droop_sampling_shift_ps = $&sampling_shift

  * Print the DQ's own clock supply case
  let rise_shift = 1e12*(alone_rise - nominal_rise[flip])
  let fall_shift = 1e12*(alone_fall - nominal_fall[flip])
  let line_shift = rise_shift
  if abs(fall_shift) > abs(rise_shift)
    let line_shift = fall_shift
  end
  echo clock_supply_droop_rise_ps = $&rise_shift
  echo clock_supply_droop_fall_ps = $&fall_shift
  echo clock_supply_droop_shift_ps = $&line_shift

  * Print the whole clock supply case, before and after the relock, each slicer and the worse one
  let rise_before = 1e12*(low_rise[flip] - nominal_rise[flip])
  let fall_before = 1e12*(low_fall[flip] - nominal_fall[flip])
  let rise_after = 1e12*(low_rise[relock] - nominal_rise[flip])
  let fall_after = 1e12*(low_fall[relock] - nominal_fall[flip])
  let worst_before = rise_before
  if abs(fall_before) > abs(rise_before)
    let worst_before = fall_before
  end
  let worst_after = rise_after
  if abs(fall_after) > abs(rise_after)
    let worst_after = fall_after
  end
  echo clock_droop_rise_before_relock_ps = $&rise_before
  echo clock_droop_fall_before_relock_ps = $&fall_before
  echo clock_droop_before_relock_ps = $&worst_before
  echo clock_droop_rise_after_relock_ps = $&rise_after
  echo clock_droop_fall_after_relock_ps = $&fall_after
  echo clock_droop_after_relock_ps = $&worst_after

  * Print the master's move before the relock, in ps and in codes
  * The loop dithers across the flip, so its code moves in whole steps. The master's delay as the detector sees
  * it (buffered line edge less buffered reference edge) tells how far the droop took it toward the next step.
  let master_move = 1e12*(low_master[flip] - nominal_master[flip])
  let master_step = 1e12*(nominal_master[flip - 1] - nominal_master[flip])
  let master_codes = master_move/master_step
  echo clock_droop_master_move_ps = $&master_move
  echo clock_droop_master_step_ps = $&master_step
  echo clock_droop_master_codes = $&master_codes
end
echo droop_runs = $&runs
.endc
.end

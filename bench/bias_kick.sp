* Slave bias kick bench
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp
.include $ROOT/spice/slave_bias.sp
.include $ROOT/spice/slave_line.sp
.include $ROOT/spice/deskew_line.sp
.include $ROOT/spice/strobe_path.sp
* The deck finds the code at which the master's detector flips to early, then runs a burst of ten strobe pulses
* after 2T of static low through two copies of the strobe path with the byte's whole load on the slave bias.
* The first copy runs on slave_bias as it is, the second on slave_bias held by 1 uF on each output.
* It prints the worst slicer clock edge of the first copy against the second (the bias's kick), and the first
* pulse's clock edges against the tenth's on the second copy (the lines' own memory).
* Both copies hang on one pair of DQS sources, so each pad sees twice its load, the same for both, and the DQS
* edges are timed where the pair crosses.

* Set the supply and the master code
.param master5=0 master4=0 master3=0 master2=0 master1=0 master0=0
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {master5*vdd}
Vmaster4 master_code4 0 {master4*vdd}
Vmaster3 master_code3 0 {master3*vdd}
Vmaster2 master_code2 0 {master2*vdd}
Vmaster1 master_code1 0 {master1*vdd}
Vmaster0 master_code0 0 {master0*vdd}
Vhigh high 0 {vdd}
Vlow low 0 0

* Lock the master to an 800 MHz reference through 50 ohm, which stops while the burst runs
.param reference_on=1
Vref ref_source 0 pulse(0 {vdd*reference_on} 0.2n 50p 50p 575p 1.25n)
Rref ref_source ref 50
Xdll ref master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 early decided
+ master_vbn master_vbp vdd 0 master_dll
Cearly early 0 5f
Cdecided decided 0 5f

* DQS through the 40 ohm drivers with 80 ps edges, static low, then ten pulses from 3.5 ns
.param burst_on=0
Vdqs_t dqs_t_source 0 pulse(0 {vddq*burst_on} 3.5n 80p 80p 545p 1.25n 10)
Vdqs_c dqs_c_source 0 pulse({vddq} {vddq*(1-burst_on)} 3.5n 80p 80p 545p 1.25n 10)
Rdqs_t dqs_t_source dqs_t 40
Rdqs_c dqs_c_source dqs_c 40
Cdram_t dqs_t 0 200f
Cdram_c dqs_c 0 200f

* Path on the slave bias: slave tap 4, the victim's deskew line at code 31 with its clock driver,
* and the other seven deskew lines at code 16 as one line seven times over, each with its clock driver
Xbias master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 vbn vbp vdd 0 slave_bias
Xstrobe dqs_t dqs_c high low low high high spine vbn vbp vdd 0 strobe_path
Xvictim spine high high high high high late vbn vbp vdd 0 deskew_line
Xdriver late low low high low low high clkr clkf vdd 0 clock_driver
Cclkr clkr 0 30f
Cclkf clkf 0 30f
Xothers spine high low low low low others_late vbn vbp vdd 0 deskew_line m=7
Xothers_driver others_late low low high low low high others_clkr others_clkf vdd 0 clock_driver m=7

* The same path on an ideal bias
Xbias_ideal master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 ideal_vbn ideal_vbp
+ vdd 0 slave_bias
Cideal_n ideal_vbn 0 1u
Cideal_p ideal_vbp vdd 1u
Xstrobe_ideal dqs_t dqs_c high low low high high ideal_spine ideal_vbn ideal_vbp vdd 0 strobe_path
Xvictim_ideal ideal_spine high high high high high ideal_late ideal_vbn ideal_vbp vdd 0 deskew_line
Xdriver_ideal ideal_late low low high low low high ideal_clkr ideal_clkf vdd 0 clock_driver
Cideal_clkr ideal_clkr 0 30f
Cideal_clkf ideal_clkf 0 30f
Xothers_ideal ideal_spine high low low low low ideal_others_late ideal_vbn ideal_vbp vdd 0 deskew_line m=7
Xothers_driver_ideal ideal_others_late low low high low low high ideal_others_clkr ideal_others_clkf vdd 0
+ clock_driver m=7

* Use the KLU solver, which runs these decks many times faster than the default one
.option klu

* Give each transient a 1 ps print step, since ngspice sizes its first steps from it.
* With a 5 ps print step the search's transients stopped after first steps of 0.05 ps on a too small time step
* at a strobe pad's ESD diode at ff 1.71 V 105 C, fs and ss 1.89 V -40 C.

.control
set num_threads=1
let period = 1.25e-9

* Keep the results in the const plot, which every run can see
let bias_code = 0
let searched = 0
let code_late = 0
let code_early = 63

* Bisect the code where the detector flips, between code 0 (taken as late) and code 63 (taken as early)
* The decision read is the last before the run ends, 6.7 ns after the start, because with the replica stage
* the decisions of the first three periods can still read early on a slow code (code 7 at tt, which reads late
* from 5.4 ns on, against the flip at code 15). A code at which the buffered line output no longer swings
* across the rails in the last period gives no decision and counts as late, as the loop reads a silent detector.
while code_early - code_late gt 1
  let code = floor((code_late + code_early)/2)
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  alterparam master5 = $&bit5
  alterparam master4 = $&bit4
  alterparam master3 = $&bit3
  alterparam master2 = $&bit2
  alterparam master1 = $&bit1
  alterparam master0 = $&bit0
  reset
  tran 1p 6.7n 0 20p
  let supply = v(vdd)[0]
  meas tran fb_top max v(xdll.xdetector_side.line_buffered) from=5.45n to=6.7n
  meas tran fb_bottom min v(xdll.xdetector_side.line_buffered) from=5.45n to=6.7n
  let decision = v(early)[length(v(early)) - 1]
  let toggling = (fb_top gt 0.75*supply) and (fb_bottom lt 0.25*supply)

  * Stop if the detector's divider left the supply, a false solution that decides nothing
  * Both bounds start outside the supply, so that a measure that fails, which keeps its value, also stops the run.
  let sample_top = 1e9
  let sample_bottom = -1e9
  meas tran sample_top max v(xdll.xdetector_side.xdetector.sample) from=1n to=6.7n
  meas tran sample_bottom min v(xdll.xdetector_side.xdetector.sample) from=1n to=6.7n
  if (sample_top gt supply) or (sample_bottom lt -0.1*supply)
    echo "error: the detector's divider left the supply, or its node was not measured, at code $&code"
    quit 1
  end
  let found_early = toggling and (decision gt supply/2)
  echo searching: code $&code early $&found_early
  if found_early
    let code_early = code
  else
    let code_late = code
  end
end
let searched = (code_early lt 63) and (code_late gt 0)
let bias_code = code_early

* Run the burst at the flip code
let code = bias_code
let bit5 = floor(code/32)
let bit4 = floor(code/16) - 2*floor(code/32)
let bit3 = floor(code/8) - 2*floor(code/16)
let bit2 = floor(code/4) - 2*floor(code/8)
let bit1 = floor(code/2) - 2*floor(code/4)
let bit0 = code - 2*floor(code/2)
alterparam master5 = $&bit5
alterparam master4 = $&bit4
alterparam master3 = $&bit3
alterparam master2 = $&bit2
alterparam master1 = $&bit1
alterparam master0 = $&bit0
alterparam reference_on = 0
alterparam burst_on = 1
reset
tran 1p 20n 0 10p
let threshold = v(vdd)[0]/2
let kick = vector(20)
let memory = vector(4)
let missed = 0
let dqs_pair = v(dqs_t) - v(dqs_c)

* Time each slicer clock edge from its DQS edge, on both copies
* A measure that fails keeps its earlier value, so each starts from -1 and a negative time counts as missed.
let pulse = 1
while pulse le 10
  let dqs_rise = -1
  let dqs_fall = -1
  let clkr_edge = -1
  let clkf_edge = -1
  let ideal_clkr_edge = -1
  let ideal_clkf_edge = -1
  meas tran dqs_rise when dqs_pair=0 rise=$&pulse td=3.5n
  meas tran dqs_fall when dqs_pair=0 fall=$&pulse td=3.5n
  meas tran clkr_edge when v(clkr)=$&threshold rise=$&pulse td=3.5n
  meas tran clkf_edge when v(clkf)=$&threshold rise=$&pulse td=3.5n
  meas tran ideal_clkr_edge when v(ideal_clkr)=$&threshold rise=$&pulse td=3.5n
  meas tran ideal_clkf_edge when v(ideal_clkf)=$&threshold rise=$&pulse td=3.5n
  if (dqs_rise lt 0) or (dqs_fall lt 0) or (clkr_edge lt 0) or (clkf_edge lt 0)
    let missed = missed + 1
  end
  if (ideal_clkr_edge lt 0) or (ideal_clkf_edge lt 0)
    let missed = missed + 1
  end
  let kick[2*pulse - 2] = clkr_edge - ideal_clkr_edge
  let kick[2*pulse - 1] = clkf_edge - ideal_clkf_edge
  if pulse eq 1
    let memory[0] = ideal_clkr_edge - dqs_rise
    let memory[1] = ideal_clkf_edge - dqs_fall
  end
  if pulse eq 10
    let memory[2] = ideal_clkr_edge - dqs_rise
    let memory[3] = ideal_clkf_edge - dqs_fall
  end
  let kick_rise_ps = kick[2*pulse - 2]*1e12
  let kick_fall_ps = kick[2*pulse - 1]*1e12
  echo pulse $&pulse kick_rise_ps $&kick_rise_ps kick_fall_ps $&kick_fall_ps
  let pulse = pulse + 1
end

* Report, unless the search ended at an end code or an edge was missed
if searched and (missed eq 0)
  let kick_worst_ps = vecmax(abs(kick))*1e12
  let kick_first_ps = vecmax(abs(kick[0,1]))*1e12
  let first_rise_error_ps = (memory[0] - memory[2])*1e12
  let first_fall_error_ps = (memory[1] - memory[3])*1e12
  echo "bias_code = $&bias_code"
  echo "kick_worst_ps = $&kick_worst_ps"
  echo "kick_first_ps = $&kick_first_ps"
  echo "path_first_rise_error_ps = $&first_rise_error_ps"
  echo "path_first_fall_error_ps = $&first_fall_error_ps"
else
  echo "error: the detector's code search ended on code 0 or code 63, or $&missed pulses missed an edge"
end
.endc

.end

* Deskew bench lock search
.include $ROOT/spice/master_line.sp
.include $ROOT/spice/phase_detector.sp
.include $ROOT/spice/master_dll.sp
* The deck finds the code at which the master's detector flips to early at this corner, which is where the loop
* locks. The deskew deck then sweeps the line on a slave bias at that code. The master DLL runs here alone,
* because every device in a deck costs its time at every step, and the deskew lines have no part in the search.

* Set the supply and the master code
.param master5=0 master4=0 master3=0 master2=0 master1=0 master0=0
Vdd vdd 0 {vdd}
Vmaster5 master_code5 0 {master5*vdd}
Vmaster4 master_code4 0 {master4*vdd}
Vmaster3 master_code3 0 {master3*vdd}
Vmaster2 master_code2 0 {master2*vdd}
Vmaster1 master_code1 0 {master1*vdd}
Vmaster0 master_code0 0 {master0*vdd}

* Lock the master to an 800 MHz reference through 50 ohm, as in the lane
Vref ref_source 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rref ref_source ref 50
Xdll ref master_code5 master_code4 master_code3 master_code2 master_code1 master_code0 early decided
+ master_vbn master_vbp vdd 0 master_dll
Cearly early 0 5f
Cdecided decided 0 5f

* Keep only the vectors that the search reads
.save v(vdd) v(early) v(xdll.xdetector_side.line_buffered) v(xdll.xdetector_side.xdetector.sample)

* Use the KLU solver, because the default one stops at the first time point with master_dll's detector side
.option klu

.control
set num_threads=1

* Bisect the code where the detector flips, between code 0 (taken as late) and code 63 (taken as early)
* The decision read is the last before the run ends, 6.7 ns after the start, because with the replica stage
* the decisions of the first three periods can still read early on a slow code (code 7 at tt, which reads late
* from 5.4 ns on, against the flip at code 15). A code at which the buffered line output no longer swings
* across the rails in the last period gives no decision and counts as late, as the loop reads a silent detector.
let code_late = 0
let code_early = 63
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
  tran 5p 6.7n 0 20p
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

* Report the flip code, or fail if the search never left the ends
let bias_code = code_early
if (code_early lt 63) and (code_late gt 0)
  echo "bias_code = $&bias_code"
else
  echo "error: the detector's code search ended on code 0 or code 63"
end
.endc

.end

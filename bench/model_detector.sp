* Phase detector aperture for the model
.include $ROOT/spice/phase_detector.sp

* Supply
Vdd vdd 0 {vdd}

* Reference and line clocks through 50 ohm with 50 ps edges and the two clock buffers, as in master_dll
Vline line_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Vreference reference_source 0 pulse(0 {vdd} 500p 50p 50p 575p 1.25n)
Rline line_source line 50
Rreference reference_source reference 50
Xbuffer_line line fb vdd 0 clock_buffer
Xbuffer_reference reference ref vdd 0 clock_buffer
Cwire_fb fb 0 10f
Cwire_ref ref 0 10f

* Detector with a synchroniser input on each output
Xdetector ref fb early decided vdd 0 phase_detector
Cload_early early 0 5f
Cload_decided decided 0 5f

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
destroy all
let reference_time = 0

* Bisect the reference source's delay, 300 ps either side of the line's, 2.3 ps after eight halvings
let reference_early = 200p
let reference_late = 800p
let halving = 0
while halving < 8
  setplot const
  let reference_time = (reference_early + reference_late)/2
  alter @vreference[pulse] = [ 0 $&supply $&reference_time 50p 50p 575p 1.25n ]
  tran 5p 1.3n
  let decision = v(early)[length(v(early)) - 1]
  set decision_value = "$&decision"
  setplot const
  destroy all
  if $decision_value > half
    let reference_late = reference_time
  else
    let reference_early = reference_time
  end
  let halving = halving + 1
end

* Take both edges at the detector pins, and the line buffer's delay
let reference_time = (reference_early + reference_late)/2
alter @vreference[pulse] = [ 0 $&supply $&reference_time 50p 50p 575p 1.25n ]
tran 2p 1.3n
let fb_edge = -1
let ref_edge = -1
let line_edge = -1
meas tran fb_edge when v(fb)=$&const.half rise=1
meas tran ref_edge when v(ref)=$&const.half rise=1
meas tran line_edge when v(line)=$&const.half rise=1
let aperture_ps = 1e12*(ref_edge - fb_edge)
let buffer_ps = 1e12*(fb_edge - line_edge)
set aperture_value = "$&aperture_ps"
set buffer_value = "$&buffer_ps"
setplot const
destroy all

* Time the decided flag's toggle on the second line edge, with the reference 150 ps early
* The second edge is taken because the toggle flop starts from an arbitrary state at rest.
let reference_time = reference_time - 150p
alter @vreference[pulse] = [ 0 $&supply $&reference_time 50p 50p 575p 1.25n ]
tran 2p 2.6n
let fb_edge = -1
let decided_edge = -1
meas tran fb_edge when v(fb)=$&const.half rise=2
meas tran decided_edge when v(decided)=$&const.half cross=1 td=$&fb_edge
let resolve_ps = 1e12*(decided_edge - fb_edge)
let ends = (const.reference_early gt 200.1p) and (const.reference_late lt 799.9p)
if ends
  echo "pd_aperture_ps = $aperture_value"
  echo "pd_resolve_ps = $&resolve_ps"
  echo "buffer_ps = $buffer_value"
else
  echo "the detector search ended on its window edge"
end
.endc
.end

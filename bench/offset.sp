* Offset mismatch bench

* Supply
Vsupply vdd 0 {vdd}

* Drive DQ through 40 ohm, level set by the searches
Vdq dq_source 0 dc 0.25
Rdq dq_source dq_pad 40
Xpad_dq dq_pad dq_in vdd 0 pad_rx

* Set Vref at code 32
Vvref5 vref5 0 {vdd}
Vvref4 vref4 0 dc 0
Vvref3 vref3 0 dc 0
Vvref2 vref2 0 dc 0
Vvref1 vref1 0 dc 0
Vvref0 vref0 0 dc 0
Xladder vref5 vref4 vref3 vref2 vref1 vref0 vref vdd 0 vref_ladder

* Preamp, cal set by the trim search
Vcal cal 0 dc 0
Xpreamp dq_in vref cal outp outn vdd 0 preamp

* Preamp outputs run about 40 um to the slicer pair, as in the slice
Cwire_outp outp 0 8f
Cwire_outn outn 0 8f

* Clock the slicers through 600 ohm, an estimate of the clock driver's last stage on, rising slicer first
* Both clocks idle low at the operating point, so both slicers start in reset.
* The falling slicer's clock rises as the rising slicer's falls, as the two driver outputs do in the slice.
Vclock_r clock_r_source 0 pulse(0 {vdd} 0.3n 30p 30p 595p 1.25n)
Vclock_f clock_f_source 0 pulse(0 {vdd} 0.925n 30p 30p 595p 1.25n)
Rclock_r clock_r_source clk_r 600
Rclock_f clock_f_source clk_f 600

* Load each clock with 60 um of wire and a demux4 clock input, about 5 um of gate
* The demux4 loads are capacitors, because two demux4 cells doubled the time of every search step.
Cwire_clk_r clk_r 0 10f
Cwire_clk_f clk_f 0 10f
Cdemux_clk_r clk_r 0 9f
Cdemux_clk_f clk_f 0 9f

* Trim codes, 32 to start
Vtrim_r5 trim_r5 0 {vdd}
Vtrim_r4 trim_r4 0 dc 0
Vtrim_r3 trim_r3 0 dc 0
Vtrim_r2 trim_r2 0 dc 0
Vtrim_r1 trim_r1 0 dc 0
Vtrim_r0 trim_r0 0 dc 0
Vtrim_f5 trim_f5 0 {vdd}
Vtrim_f4 trim_f4 0 dc 0
Vtrim_f3 trim_f3 0 dc 0
Vtrim_f2 trim_f2 0 dc 0
Vtrim_f1 trim_f1 0 dc 0
Vtrim_f0 trim_f0 0 dc 0

* Slicer pair, each output into one demux4 input
Xslicer_r outp outn clk_r trim_r5 trim_r4 trim_r3 trim_r2 trim_r1 trim_r0 q_r qb_r vdd 0 slicer
Xslicer_f outp outn clk_f trim_f5 trim_f4 trim_f3 trim_f2 trim_f1 trim_f0 q_f qb_f vdd 0 slicer
Cdemux_r q_r 0 5f
Cdemux_f q_f 0 5f

* Drive the strobe pads through 40 ohm, common mode and difference set by the control block
* Hold the difference's pulse at 100 ns until the burst, since its corners added 20 time points to every search step.
Vstrobe_cm strobe_cm 0 dc 0
Vstrobe_diff strobe_diff 0 dc 0 pulse(0 0 100n 400p 400p 225p 1.25n)
Estrobe_t strobe_t_source strobe_cm strobe_diff 0 0.5
Estrobe_c strobe_c_source strobe_cm strobe_diff 0 -0.5
Rstrobe_t strobe_t_source strobe_t_pad 40
Rstrobe_c strobe_c_source strobe_c_pad 40
Xpad_t strobe_t_pad strobe_t_in vdd 0 pad_rx
Xpad_c strobe_c_pad strobe_c_in vdd 0 pad_rx

* Strobe receiver, idle high while the strobe is undriven
Vidle idle 0 {vdd}
Xreceiver strobe_t_in strobe_c_in idle strobe vdd 0 dqs_rx
Cwire_strobe strobe 0 10f

* Skip the direct Newton start of each operating point, which ended in gmin stepping anyway and took a sixth of each step.
* Integrate with Gear, since the trapezoidal rule stalled for minutes on a probe near one slicer's balance point.
.option noopiter method=gear

.control
set num_threads=1

* Read the undriven strobe with idle high, and the DQ pad's share of its source
op
setplot const
let vdd_value = op1.v(vdd)
let half = vdd_value/2
let dqs_idle_v = op1.v(strobe)
let pad_share = op1.v(dq_pad)/op1.v(dq_source)
let vref_value = op1.v(vref)
destroy op1

* Create every value kept across runs while const is the current plot
* A value first set after a tran lives in that run's plot and goes when the plot is destroyed.
let window_hit = 0
let strobe_hit = 0
let steps = 0
let k = 0
let side = 0
let last = 0
let width = 0
let probe = 0
let level = 0
let decision = 0
let lows = vector(2)
let highs = vector(2)
let decisions = vector(2)
let untrimmed = vector(2)
let trimmed = vector(2)
let codes = vector(2)
let trial = vector(2)
let retry = 0
let edge_hit = 0
let below = vector(2)
let above = vector(2)
let stride = vector(2)
let searching = 0
let pin = 0
let untrimmed_mv = 0
let trimmed_mv = 0
let resolution = 0
let window = 0
let window_low = 0
let window_high = 0
let dqs_offset_mv = 0
let dqs_duty_error_ps = 0
let attempt = 0
let reached = 0
let step_end = 0
let run_end = 0
let stalled = 0
let points = vector(2)
let step_failed = 0

* Bound each search step by its count of time points
* A normal step took at most 82 accepted points at the four corners, and backward Euler two to three times as many.
let step_points = 120
let euler_points = 500
let burst_points = 1500

* Search both pad-referred thresholds at trim code 32, then at the trimmed codes
* Each step fires both slicers at one pad level, the middle of the wider of the two open windows, and
* narrows every window that holds the level. The untrimmed search runs in +-16 mV, and again in +-64 mV
* when a threshold lies on that edge, closed to 2 mV. Both windows halve onto the same 2 mV grid, so the
* narrow search finds the bin that the wide one would. The trimmed search runs from -3.5 to +0.5 mV, and
* again in +-16 mV when a threshold lies on that edge, closed to 0.5 mV. A search that ends on its widest
* window's edge voids the figures.
* The trimmed window is one-sided because the trim search takes the code below the zero crossing, which
* leaves every trimmed threshold below zero. Its 8 bins lie on the +-4 mV window's grid and take one
* decision less a slicer than that window's 16.
let pass = 0
let trimmed_window = 0.004
while pass < 2
  if pass = 0
    if window = 0
      echo searching the untrimmed thresholds at trim code 32 in +-16 mV
      let window = 0.016
    else
      echo searching the untrimmed thresholds again in +-64 mV
      let window = 0.064
    end
    let window_low = -window
    let window_high = window
    let resolution = 0.002
  else
    alter vcal dc = 0
    if trimmed_window < 0.016
      echo searching the trimmed thresholds at codes $&codes from -3.5 to +0.5 mV
      let window_low = -0.0035
      let window_high = 0.0005
    else
      echo searching the trimmed thresholds again in +-16 mV
      let window_low = -0.016
      let window_high = 0.016
    end
    let resolution = 0.0005
  end
  let edge_hit = 0
  let lows[0] = window_low
  let lows[1] = window_low
  let highs[0] = window_high
  let highs[1] = window_high
  let width = window_high - window_low
  while width > resolution*1.01
    let side = 0
    if highs[1] - lows[1] > highs[0] - lows[0]
      let side = 1
    end
    let probe = (lows[side] + highs[side])/2
    let level = (vref_value + probe)/pad_share
    alter vdq dc = $&level

    * End the run once the rising slicer has decided when only its window is open
    * Let the time step grow to 100 ps while the circuit is still, which drops a third of each step's time points.
    let last = 1
    let step_end = 1.5e-9
    if side = 0 & highs[1] - lows[1] < resolution*1.01
      let last = 0
      let step_end = 1e-9
    end

    * Run the step, and again 20 ps and 40 ps longer, then with backward Euler, when it stalls
    * Gear can cut its time step to under 0.3 ps and hold it there, so each attempt stops after a count
    * of time points that a normal step stays well under. A longer run changes every time point from the
    * first, and reads the same decision, which has latched by then.
    let attempt = 0
    let reached = 0
    while attempt < 4
      delete all
      let run_end = step_end + attempt*20e-12
      if attempt = 0
        stop after $&step_points
      end
      if attempt = 1
        echo search step $&steps stalled, running it 20 ps longer
        stop after $&step_points
      end
      if attempt = 2
        echo search step $&steps stalled again, running it 40 ps longer
        stop after $&step_points
      end
      if attempt = 3
        echo search step $&steps stalled again, running it with backward Euler
        let run_end = step_end
        option maxord=1
        stop after $&euler_points
      end
      tran 20p $&run_end 0 100p
      let reached = time[length(time)-1]
      let points[0] = length(time)
      let decisions[0] = v(q_r)[length(v(q_r))-1]
      let decisions[1] = v(q_f)[length(v(q_f))-1]
      destroy $curplot
      if reached > run_end - 1e-13
        if attempt = 0 & points[0] > points[1]
          let points[1] = points[0]
        end
        let attempt = 5
      else
        let stalled = stalled + 1
        let attempt = attempt + 1
      end
    end
    if attempt = 4
      let step_failed = 1
    end
    delete all
    option maxord=2
    let k = 0
    while k <= last
      if decisions[k] > half
        if probe < highs[k]
          let highs[k] = probe
        end
      else
        if probe > lows[k]
          let lows[k] = probe
        end
      end
      let k = k + 1
    end
    let steps = steps + 1
    let width = highs[0] - lows[0]
    if highs[1] - lows[1] > width
      let width = highs[1] - lows[1]
    end
  end

  * Check the window edges and keep the thresholds
  let k = 0
  while k < 2
    if lows[k] = window_low
      let edge_hit = 1
    end
    if highs[k] = window_high
      let edge_hit = 1
    end
    * Take decisions that cross over by one resolution step as the threshold between them, since a slicer near
    * its threshold can decide against the probe's sign there (ss sample 6, offset design notes), and flag more.
    if lows[k] > highs[k] + resolution*1.01
      let edge_hit = 1
    end
    if pass = 0
      let untrimmed[k] = 1000*(lows[k] + highs[k])/2
    else
      let trimmed[k] = 1000*(lows[k] + highs[k])/2
    end
    let k = k + 1
  end

  * Repeat a search in its wide window when a threshold lies on the narrow one's edge
  let retry = 0
  if pass = 0 & edge_hit = 1 & window < 0.064
    let retry = 1
  end
  if pass = 1 & edge_hit = 1 & trimmed_window < 0.016
    let retry = 1
    let trimmed_window = 0.016
  end
  if retry = 0 & edge_hit = 1
    let window_hit = 1
  end

  * Search both trim codes on the slicers' own decisions with cal tying both inputs to Vref
  * A slicer decides high below its code and low above it, and its code is the highest code that
  * decides high, or 0, as a successive approximation from the top bit finds it. Each slicer starts at
  * the code that its untrimmed threshold predicts, about 2.5 mV a code at the pad, and steps away
  * by 1, 2, 4 codes until its decision turns, then halves the bracket. A wrong guess costs steps only.
  if pass = 0 & retry = 0
    echo untrimmed thresholds $&untrimmed mV after $&steps steps
    echo searching the trim codes with cal set
    alter vcal dc = $&vdd_value
    let k = 0
    while k < 2
      let below[k] = -1
      let above[k] = 64
      let stride[k] = 1
      let trial[k] = floor(32 - untrimmed[k]/2.5)
      if trial[k] < 0
        let trial[k] = 0
      end
      if trial[k] > 63
        let trial[k] = 63
      end
      let k = k + 1
    end
    let searching = 1
    while searching > 0

      * Apply both trial codes
      let pin = 0
      while pin < 6
        let level = vdd_value*(floor(trial[0]/2^pin) - 2*floor(trial[0]/2^(pin + 1)))
        alter vtrim_r$&pin dc = $&level
        let level = vdd_value*(floor(trial[1]/2^pin) - 2*floor(trial[1]/2^(pin + 1)))
        alter vtrim_f$&pin dc = $&level
        let pin = pin + 1
      end
      let step_end = 1.5e-9
      * Run the step, and again 20 ps and 40 ps longer, then with backward Euler, when it stalls
      * Gear can cut its time step to under 0.3 ps and hold it there, so each attempt stops after a count
      * of time points that a normal step stays well under. A longer run changes every time point from the
      * first, and reads the same decision, which has latched by then.
      let attempt = 0
      let reached = 0
      while attempt < 4
        delete all
        let run_end = step_end + attempt*20e-12
        if attempt = 0
          stop after $&step_points
        end
        if attempt = 1
          echo search step $&steps stalled, running it 20 ps longer
          stop after $&step_points
        end
        if attempt = 2
          echo search step $&steps stalled again, running it 40 ps longer
          stop after $&step_points
        end
        if attempt = 3
          echo search step $&steps stalled again, running it with backward Euler
          let run_end = step_end
          option maxord=1
          stop after $&euler_points
        end
        tran 20p $&run_end 0 100p
        let reached = time[length(time)-1]
        let points[0] = length(time)
        let decisions[0] = v(q_r)[length(v(q_r))-1]
        let decisions[1] = v(q_f)[length(v(q_f))-1]
        destroy $curplot
        if reached > run_end - 1e-13
          if attempt = 0 & points[0] > points[1]
            let points[1] = points[0]
          end
          let attempt = 5
        else
          let stalled = stalled + 1
          let attempt = attempt + 1
        end
      end
      if attempt = 4
        let step_failed = 1
      end
      delete all
      option maxord=2
      let steps = steps + 1

      * Narrow each open bracket and choose the next trial
      let searching = 0
      let k = 0
      while k < 2
        if above[k] - below[k] > 1
          if decisions[k] > half
            let below[k] = trial[k]
          else
            let above[k] = trial[k]
          end
        end
        if above[k] - below[k] > 1
          let searching = 1
          if below[k] >= 0 & above[k] < 64
            let trial[k] = floor((below[k] + above[k])/2)
          else
            if below[k] >= 0
              let trial[k] = below[k] + stride[k]
              if trial[k] > 63
                let trial[k] = 63
              end
            else
              let trial[k] = above[k] - stride[k]
              if trial[k] < 0
                let trial[k] = 0
              end
            end
            let stride[k] = 2*stride[k]
          end
        end
        let k = k + 1
      end
    end
    let k = 0
    while k < 2
      let codes[k] = below[k]
      if codes[k] < 0
        let codes[k] = 0
      end
      let k = k + 1
    end

    * Apply the codes found
    let pin = 0
    while pin < 6
      let level = vdd_value*(floor(codes[0]/2^pin) - 2*floor(codes[0]/2^(pin + 1)))
      alter vtrim_r$&pin dc = $&level
      let level = vdd_value*(floor(codes[1]/2^pin) - 2*floor(codes[1]/2^(pin + 1)))
      alter vtrim_f$&pin dc = $&level
      let pin = pin + 1
    end
  end
  if retry = 0
    let pass = pass + 1
  end
end
echo trimmed thresholds $&trimmed mV after $&steps steps in all

* Report the worse slicer in absolute value
let untrimmed_mv = vecmax(abs(untrimmed))
let trimmed_mv = vecmax(abs(trimmed))
if step_failed = 1
  let window_hit = 1
  echo a search step stalled in every attempt, no offset figures
end
if window_hit = 0
  echo untrimmed_mv = $&untrimmed_mv
  echo trimmed_mv = $&trimmed_mv
else
  echo a threshold search ended on its window edge, no offset figures
end

* Stop the slicer clocks and drive the strobe pads about a 150 mV common mode, idle low
alter @vclock_r[pulse] = [ 0 0 0.3n 30p 30p 595p 1.25n ]
alter @vclock_f[pulse] = [ 0 0 0.925n 30p 30p 595p 1.25n ]
alter vidle dc = 0
alter vstrobe_cm dc = 0.25

* Search the receiver's offset on operating points, pad-referred
* The window is +-100 mV of source difference, +-60 mV at the pads, closed to about 0.5 mV at the pads.
echo searching the strobe receiver's offset
let low = -0.1
let high = 0.1
let k = 0
while k < 8
  let probe = (low + high)/2
  alter vstrobe_diff dc = $&probe
  op
  let decision = v(strobe)
  destroy $curplot
  if decision > half
    let high = probe
  else
    let low = probe
  end
  let k = k + 1
end
if low = -0.1
  let strobe_hit = 1
end
if high = 0.1
  let strobe_hit = 1
end

* Take the pad difference at the middle of the last window
let probe = (low + high)/2
alter vstrobe_diff dc = $&probe
op
let dqs_offset_mv = 1000*(v(strobe_t_pad) - v(strobe_c_pad))
destroy $curplot

* Drive a +-200 mV strobe at the pads with 400 ps edges, 1 V/ns, about the slew behind the channel
* The difference crosses zero 625 ps apart, so each high phase at the output is 625 ps plus the error.
* Take the second, since the first follows the long low state before the burst.
echo running the strobe burst
alter @vstrobe_diff[pulse] = [ -0.3333 0.3333 0.1n 400p 400p 225p 1.25n ]

* Run the burst, and again 20 ps and 40 ps longer when it stalls
let attempt = 0
while attempt < 3
  delete all
  stop after $&burst_points
  let run_end = 3e-9 + attempt*20e-12
  if attempt > 0
    echo the strobe burst stalled, running it $&attempt times 20 ps longer
  end
  tran 10p $&run_end
  let reached = time[length(time)-1]
  if reached > run_end - 1e-13
    meas tran dqs_high trig v(strobe) val=$&half rise=2 targ v(strobe) val=$&half fall=2
    let dqs_duty_error_ps = 1e12*dqs_high - 625
    let attempt = 4
  else
    destroy $curplot
    let stalled = stalled + 1
    let attempt = attempt + 1
  end
end
delete all
if attempt = 3
  let strobe_hit = 1
end
let most_step_points = points[1]
echo stalled_steps = $&stalled
echo most_step_points = $&most_step_points
if strobe_hit = 0
  echo dqs_offset_mv = $&dqs_offset_mv
  echo dqs_duty_error_ps = $&dqs_duty_error_ps
else
  echo the strobe receiver's offset search ended on its window edge or its burst stalled, no strobe figures
end
echo dqs_idle_v = $&dqs_idle_v
.endc
.end

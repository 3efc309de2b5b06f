* Strobe gate, clock driver and demultiplexer bench

* Supply
Vsupply vdd 0 {vdd}

* Strobe, two bursts of eight rising edges, 50 ps edges through 100 ohm
* The first rising edges are at 5 ns and 22 ns.
Vburst1 strobe_mid 0 pulse(0 {vdd} 4.975n 50p 50p 575p 1.25n 8)
Vburst2 strobe_source strobe_mid pulse(0 {vdd} 21.975n 50p 50p 575p 1.25n 8)
Rsource strobe_source strobe 100

* Open the gate 2 ns before each burst, close it 1.125 ns after the last falling edge
Venable en 0 pwl(0 0 3n 0 3.05n {vdd} 15.5n {vdd} 15.55n 0 20n 0 20.05n {vdd} 32.5n {vdd} 32.55n 0)
Vreset rst 0 pwl(0 {vdd} 3n {vdd} 3.05n 0 15.5n 0 15.55n {vdd} 20n {vdd} 20.05n 0 32.5n 0 32.55n {vdd})

* Skip one preamble sample
Vstart1 start1 0 0
Vstart0 start0 0 {vdd}

* Gate and split the strobe
Xgate strobe en gated vdd 0 dqs_gate
Xdriver gated outp outn vdd 0 clock_driver

* Load each clock with a slicer's clock input (its tail and reset gates, about 15 fF) and 20 fF of wire
Xslicer_clock_r outp 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Xslicer_clock_f outn 0 sky130_fd_pr__cap_mim_m3_1 w=2.7 l=2.7 mult=1
Cwire_outp outp 0 20f
Cwire_outn outn 0 20f

* Slicer outputs, changing 400 ps after each strobe edge as a slicer's q would
* Rising edges carry 1 1101 001 and 0 1000 110, falling edges 0111 100 0 and 1011 010 0.
* The falling-edge demultiplexer's first sample of a burst is the value held from before it.
Vdata_r data_r_source 0 pwl(0n 0 5.4n 0 5.45n {vdd} 9.15n {vdd} 9.2n 0 10.4n 0 10.45n {vdd} 11.65n {vdd} 11.7n 0 14.15n 0 14.2n {vdd} 22.4n {vdd} 22.45n 0 23.65n 0 23.7n {vdd} 24.9n {vdd} 24.95n 0 28.65n 0 28.7n {vdd} 31.15n {vdd} 31.2n 0)
Vdata_f data_f_source 0 pwl(0n {vdd} 6.025n {vdd} 6.075n 0 7.275n 0 7.325n {vdd} 12.275n {vdd} 12.325n 0 23.025n 0 23.075n {vdd} 24.275n {vdd} 24.325n 0 25.525n 0 25.575n {vdd} 28.025n {vdd} 28.075n 0 29.275n 0 29.325n {vdd} 30.525n {vdd} 30.575n 0)
Rdata_r data_r_source data_r 500
Rdata_f data_f_source data_f 500

* Demultiplex both edges
Xdemux_r data_r outp rst start1 start0 qr3 qr2 qr1 qr0 clk200r vdd 0 demux4
Xdemux_f data_f outn rst start1 start0 qf3 qf2 qf1 qf0 clk200f vdd 0 demux4

* Wire to the word logic
Cwire_clk200r clk200r 0 10f
Cwire_clk200f clk200f 0 10f

.control
set num_threads=1
tran 10p 35n

* Send the intermediate measures to /dev/null, so that only the figures print
let half = v(vdd)[0]/2
let errors = 0
let words = 0

* Expected words, q0 first, one a burst for each demultiplexer
compose expected_r values 1 1 0 1 1 0 0 0
compose expected_f values 0 1 1 1 1 0 1 1

* Sample each word at the rising edges of clk200
* A sample that cannot be taken counts as a wrong bit.
let burst = 1
while burst le 2
  foreach bit 0 1 2 3
    let index = (burst - 1) * 4 + $bit
    let sample = -1
    meas tran sample find v(qr$bit) when v(clk200r)=$&half rise=$&burst > /dev/null
    if sample lt -0.5
      let errors = errors + 1
    else
      let errors = errors + ((sample gt half) ne expected_r[index])
    end
    let sample = -1
    meas tran sample find v(qf$bit) when v(clk200f)=$&half rise=$&burst > /dev/null
    if sample lt -0.5
      let errors = errors + 1
    else
      let errors = errors + ((sample gt half) ne expected_f[index])
    end
  end
  let words = words + 2
  let burst = burst + 1
end

* Check that the first burst's words hold through reset into the second burst
* At 24.5 ns two samples of the second burst are in and no word is loaded yet.
foreach bit 0 1 2 3
  let sample = -1
  meas tran sample find v(qr$bit) at=24.5n > /dev/null
  if sample lt -0.5
    let errors = errors + 1
  else
    let errors = errors + ((sample gt half) ne expected_r[$bit])
  end
  let sample = -1
  meas tran sample find v(qf$bit) at=24.5n > /dev/null
  if sample lt -0.5
    let errors = errors + 1
  else
    let errors = errors + ((sample gt half) ne expected_f[$bit])
  end
end
let words = words + 2

* Count clk200 rising edges, which must be one a burst
let high_r = v(clk200r) gt half
let high_f = v(clk200f) gt half
let last = length(high_r) - 1
let starts_r = high_r[1,last] * (1 - high_r[0,last - 1])
let starts_f = high_f[1,last] * (1 - high_f[0,last - 1])
let rises_r = mean(starts_r) * length(starts_r)
let rises_f = mean(starts_f) * length(starts_f)
let errors = errors + abs(rises_r - 2) + abs(rises_f - 2)

* Find the worst spacing of outp and outn rising edges
* An edge that cannot be found gives a spacing error of 1 us.
let worst = 0
let edge = 1
while edge le 16
  let rise_p = -1
  let rise_n = -1
  meas tran rise_p when v(outp)=$&half rise=$&edge > /dev/null
  meas tran rise_n when v(outn)=$&half rise=$&edge > /dev/null
  let skew = (rise_n - rise_p - 625p) * 1e12
  if (rise_p lt 0) or (rise_n lt 0)
    let skew = 1e6
  end
  if abs(skew) gt abs(worst)
    let worst = skew
  end
  let edge = edge + 1
end

echo "order_errors = $&errors"
echo "words_checked = $&words"
echo "outp_outn_skew_ps = $&worst"
.endc
.end

* Strobe gate, clock driver, slicer and demultiplexer bench

* Supply
Vsupply vdd 0 {vdd}

* Strobe, two BL16 bursts, 50 ps edges through 100 ohm
* Each burst is 2T of static low, a 2T preamble of two pulses, eight pulses of data and a static
* postamble low. Bit 0 begins at the rising edges at 7.5 ns and 27.5 ns, and bit 15 at the last
* falling edges, 16.875 ns and 36.875 ns.
Vburst1 strobe_mid 0 pulse(0 {vdd} 4.975n 50p 50p 575p 1.25n 10)
Vburst2 strobe_source strobe_mid pulse(0 {vdd} 24.975n 50p 50p 575p 1.25n 10)
Rsource strobe_source strobe 100

* Open the gate in the static low, close it 1.4 ns after the last falling edge
* The gate closes at the earliest point allowed, and rst rises with it.
Venable en 0 pwl(0 0 3.5n 0 3.55n {vdd} 18.275n {vdd} 18.325n 0 23.5n 0 23.55n {vdd} 38.275n {vdd} 38.325n 0)
Vreset rst 0 pwl(0 {vdd} 3.5n {vdd} 3.55n 0 18.275n 0 18.325n {vdd} 23.5n {vdd} 23.55n 0 38.275n 0 38.325n {vdd})

* Gate and split the strobe
Xgate strobe en gated vdd 0 dqs_gate
* Both phase trims at the middle code 4
Xdriver gated vdd 0 0 vdd 0 0 outp outn vdd 0 clock_driver

* Clock wire to each slicer and its demultiplexer
Cwire_outp outp 0 20f
Cwire_outn outn 0 20f

* Data at the slicer inputs, 6 mV differential around 0.5 V, 80 ps edges, through 300 ohm and the
* slice's 8 fF of preamp wire
* The datasheet gives the slicer's resolve time at 6 mV, the slowest decision the bench must wait for.
* In the first burst each bit is sampled by the strobe edge that begins it (m = 0). The second
* burst's data lead the strobe by 3 UI (m = 3), as a strobe path 3 UI longer than the data path
* would make them, so its bit n is sampled by the edge that began bit n - 3.
* First burst, bits -4 to -1 and 0 to 15: 0110 1011 0010 0110 1011
* Second burst, bits -1 and 0 to 15, then 16 to 18: 1 0111 0100 1001 1010 110
.param swing=3m
Vcommon common 0 dc 0.5
Vdata data 0 pwl(0n {-swing}
+ 5.585n {-swing} 5.665n {swing} 6.835n {swing} 6.915n {-swing} 7.46n {-swing} 7.54n {swing}
+ 8.085n {swing} 8.165n {-swing} 8.71n {-swing} 8.79n {swing} 9.96n {swing} 10.04n {-swing}
+ 11.21n {-swing} 11.29n {swing} 11.835n {swing} 11.915n {-swing} 13.085n {-swing} 13.165n {swing}
+ 14.335n {swing} 14.415n {-swing} 14.96n {-swing} 15.04n {swing} 15.585n {swing} 15.665n {-swing}
+ 16.21n {-swing} 16.29n {swing}
+ 25.585n {swing} 25.665n {-swing} 26.21n {-swing} 26.29n {swing} 28.085n {swing} 28.165n {-swing}
+ 28.71n {-swing} 28.79n {swing} 29.335n {swing} 29.415n {-swing} 30.585n {-swing} 30.665n {swing}
+ 31.21n {swing} 31.29n {-swing} 32.46n {-swing} 32.54n {swing} 33.71n {swing} 33.79n {-swing}
+ 34.335n {-swing} 34.415n {swing} 34.96n {swing} 35.04n {-swing} 35.585n {-swing} 35.665n {swing}
+ 36.835n {swing} 36.915n {-swing})
Einp inp_source common data 0 1
Einn inn_source common data 0 -1
Rinp inp_source inp 300
Rinn inn_source inn 300
Cwire_inp inp 0 8f
Cwire_inn inn 0 8f

* Slicers at trim code 32, rising and falling strobe edges
Vtrim_high trim_high 0 {vdd}
Xslicer_r inp inn outp trim_high 0 0 0 0 0 qr qrb vdd 0 slicer
Xslicer_f inp inn outn trim_high 0 0 0 0 0 qf qfb vdd 0 slicer

* Load the unused slicer outputs as a demux4 input would
Cload_qrb qrb 0 5f
Cload_qfb qfb 0 5f

* Start counts, set apart for each demultiplexer as training sets them
* First burst 2 and 2, second burst 1 for the rising side and 0 for the falling side, changed in reset.
Vstart_r1 start_r1 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Vstart_r0 start_r0 0 pwl(0 0 20n 0 20.05n {vdd})
Vstart_f1 start_f1 0 pwl(0 {vdd} 20n {vdd} 20.05n 0)
Vstart_f0 start_f0 0 0

* Demultiplex both slicers
Xdemux_r qr outp rst start_r1 start_r0 qr3 qr2 qr1 qr0 clk200r vdd 0 demux4
Xdemux_f qf outn rst start_f1 start_f0 qf3 qf2 qf1 qf0 clk200f vdd 0 demux4

* Wire to the word logic
Cwire_clk200r clk200r 0 10f
Cwire_clk200f clk200f 0 10f

.control
set num_threads=1
tran 10p 40n

* Send the intermediate measures to /dev/null, so that only the figures print
let half = v(vdd)[0]/2
let errors = 0
let words = 0
let bits = 0

* Expected words, q0 first, word 1 and word 2 of each burst
compose expected_r values 1 1 0 1 0 1 1 1 1 1 1 0 0 1 0 0
compose expected_f values 0 1 0 0 1 0 0 1 0 1 0 0 1 0 1 1

* Check word 1 of each burst at its clk200 rising edge
* A sample that cannot be taken counts as a wrong bit.
let burst = 1
while burst le 2
  foreach bit 0 1 2 3
    let index = (burst - 1) * 8 + $bit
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
  let bits = bits + 8
  let burst = burst + 1
end

* Check word 2 of each burst, held through reset without a clk200 edge
* At 23.4 ns the gate is about to open, at 28 ns two or three samples of the second burst are in and
* no word is loaded yet, and at 39.8 ns the second burst's reset has begun.
compose hold_times values 23.4n 28n 39.8n
compose hold_words values 1 1 2
let check = 0
while check lt 3
  let moment = hold_times[check]
  let offset = (hold_words[check] - 1) * 8 + 4
  foreach bit 0 1 2 3
    let index = offset + $bit
    let sample = -1
    meas tran sample find v(qr$bit) at=$&moment > /dev/null
    if sample lt -0.5
      let errors = errors + 1
    else
      let errors = errors + ((sample gt half) ne expected_r[index])
    end
    let sample = -1
    meas tran sample find v(qf$bit) at=$&moment > /dev/null
    if sample lt -0.5
      let errors = errors + 1
    else
      let errors = errors + ((sample gt half) ne expected_f[index])
    end
  end
  let words = words + 2
  let check = check + 1
end

* Count the bits of each burst once, in word 1 and its held word 2
let bits = bits + 16

* Count clk200 rising edges
* The rising side gives one a burst. The falling side's second burst has two samples after its
* second word, which give that word an edge too, so it gives three in all.
let high_r = v(clk200r) gt half
let high_f = v(clk200f) gt half
let last = length(high_r) - 1
let starts_r = high_r[1,last] * (1 - high_r[0,last - 1])
let starts_f = high_f[1,last] * (1 - high_f[0,last - 1])
let rises_r = mean(starts_r) * length(starts_r)
let rises_f = mean(starts_f) * length(starts_f)
let errors = errors + abs(rises_r - 2) + abs(rises_f - 3)

* Find the worst spacing of outp and outn rising edges, ten of each a burst
* An edge that cannot be found gives a spacing error of 1 us.
let worst = 0
let edge = 1
while edge le 20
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

* Find the least time from a slicer decision to the shift that takes it
* Each change of q is followed to the next falling edge of the demultiplexer's gated clock. A change
* that no shift follows gives a margin of -1 us.
let clock_r = v(xdemux_r.ck)
let clock_f = v(xdemux_f.ck)
let margin = 1e6
foreach side r f
  let change = 1
  let more = 1
  while more
    let decided = -1
    meas tran decided when v(q$side)=$&half cross=$&change > /dev/null
    if decided lt 0
      let more = 0
    else
      let shifted = -1
      meas tran shifted when clock_$side=$&half fall=1 td=$&decided > /dev/null
      let gap = (shifted - decided) * 1e12
      if shifted lt 0
        let gap = -1e6
      end
      if gap lt margin
        let margin = gap
      end
      let change = change + 1
    end
  end
end

* Find the falling side's last shift after the last strobe edge of each burst
* The gate closes 1400 ps after that edge, and the word settles within 0.25 ns of the shift.
let latest = 0
foreach edge_time 16.875n 36.875n
  let clock_rise = -1
  let shifted = -1
  meas tran clock_rise when v(outn)=$&half rise=1 td=$edge_time > /dev/null
  meas tran shifted when v(xdemux_f.ck)=$&half fall=1 td=$&clock_rise > /dev/null
  let delay = (shifted - $edge_time) * 1e12
  if (clock_rise lt 0) or (shifted lt clock_rise)
    let delay = 1e6
  end
  if delay gt latest
    let latest = delay
  end
end

echo "order_errors = $&errors"
echo "bits_checked = $&bits"
echo "words_checked = $&words"
echo "outp_outn_skew_ps = $&worst"
echo "shift_margin_ps = $&margin"
echo "last_shift_ps = $&latest"
.endc
.end

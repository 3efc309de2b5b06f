* Supply droop bench of one DQ
.include $ROOT/spice/deskew_line.sp
* The DAC and the strobe stay on vdd. One DQ's front end runs on vdd_dq and its deskew line and clock driver on
* vdd_clock, as in dq_slice. The second run lowers vdd_dq by 20 mV, and the third lowers vdd_clock alone by 20 mV,
* as an IR drop along the byte's clock supply would. The deck prints how far the slicer clock and the preamp's
* output move, and the sampling point's shift between them, at DAC codes 14, 26 and 38. These span the master's
* lock codes from tt to ss_cold and stay above the codes that stall the line at ss.

* Supplies
Vdd vdd 0 {vdd}
Vdq vdd_dq 0 {vdd}
Vclock vdd_clock 0 {vdd}

* Bias from the DAC on vdd
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd 0 control_dac

* Strobe from the spine, 800 MHz at 50 % with 100 ps edges through 200 ohm
* The 50 % crossings rise at 0.3 ns and then every 1.25 ns.
Vstrobe strobe_source 0 pulse(0 {vdd} 0.25n 100p 100p 525p 1.25n)
Rstrobe strobe_source strobe 200
Cwire_strobe strobe 0 10f

* Deskew line at code 16 and the clock driver at trim code 4, on the clock supply
Vdeskew4 deskew4 0 {vdd}
Vdeskew3 deskew3 0 0
Vdeskew2 deskew2 0 0
Vdeskew1 deskew1 0 0
Vdeskew0 deskew0 0 0
Vphase_high phase_high 0 {vdd}
Xdeskew strobe deskew4 deskew3 deskew2 deskew1 deskew0 strobe_late vbn vbp vdd_clock 0 deskew_line
Xdriver strobe_late phase_high 0 0 phase_high 0 0 clkr clkf vdd_clock 0 clock_driver
Cwire_clkr clkr 0 10f
Cwire_clkf clkf 0 10f

* Data as a clock pattern through the 40 ohm driver, 0.5 V at the source, crossings every 625 ps from 0.64 ns
Vdata data_source 0 pulse(0 0.5 0.6n 80p 80p 545p 1.25n)
Rdata data_source pad 40
Xpad pad pad_in vdd_dq 0 pad_rx

* Vref at code 28 and the preamp, on the DQ's supply
Vvref_high vref_high 0 {vdd}
Xladder 0 vref_high vref_high vref_high 0 0 vref vdd_dq 0 vref_ladder
Xpreamp pad_in vref 0 outp outn vdd_dq 0 preamp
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

.control
set num_threads=1

* Read the supply
op
setplot const
let vdd_value = op1.v(vdd)
let half = vdd_value/2
destroy op1

* Create every value kept across runs while const is the current plot
let codes = vector(3)
let codes[0] = 14
let codes[1] = 26
let codes[2] = 38
let clock_delay = vector(3)
let data_delay = vector(3)
let worst_sampling = 0
let worst_clock = 0
let worst_data = 0
let worst_line = 0
let level = 0
let rest = 0
let code = 0
let run = 0
let dq_value = 0
let clock_value = 0
let dq_half = 0
let clock_shift = 0
let data_shift = 0
let sampling_shift = 0
let line_shift = 0

* Time the third edges, when the bias and the loads have settled
* A slow code can delay the clock by more than a period, so the shift pairs the same clock edge in every run. The clock
* is timed where it crosses half the slicers' supply, as their clock inverters see it.
let pass = 0
while pass < 3

  * Apply the DAC code
  let code = codes[pass]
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

  * Run at nominal supplies, with vdd_dq 20 mV low, and with vdd_clock 20 mV low
  let run = 0
  while run < 3
    let dq_value = vdd_value - 0.02*(run = 1)
    let clock_value = vdd_value - 0.02*(run = 2)
    let dq_half = dq_value/2
    alter vdq dc = $&dq_value
    alter vclock dc = $&clock_value
    tran 5p 4.8n 0 10p
    meas tran strobe_edge when v(strobe)=$&half rise=3 > /dev/null
    meas tran clock_edge when v(clkr)=$&dq_half rise=3 > /dev/null
    meas tran pad_edge when v(pad)=v(vref) rise=3 > /dev/null
    meas tran output_edge when v(outp)=v(outn) rise=3 > /dev/null
    let clock_delay[run] = clock_edge - strobe_edge
    let data_delay[run] = output_edge - pad_edge
    destroy $curplot
    let run = run + 1
  end

  * Print the shifts at this code
  let clock_shift = 1e12*(clock_delay[1] - clock_delay[0])
  let data_shift = 1e12*(data_delay[1] - data_delay[0])
  let sampling_shift = clock_shift - data_shift
  let line_shift = 1e12*(clock_delay[2] - clock_delay[0])
  set code_text = "$&code"
  echo clock_shift_code{$code_text}_ps = $&clock_shift
  echo data_shift_code{$code_text}_ps = $&data_shift
  echo sampling_shift_code{$code_text}_ps = $&sampling_shift
  echo clock_supply_shift_code{$code_text}_ps = $&line_shift
  if abs(sampling_shift) > abs(worst_sampling)
    let worst_sampling = sampling_shift
    let worst_clock = clock_shift
    let worst_data = data_shift
  end
  if abs(line_shift) > abs(worst_line)
    let worst_line = line_shift
  end
  let pass = pass + 1
end
echo droop_clock_shift_ps = $&worst_clock
echo droop_data_shift_ps = $&worst_data
echo droop_sampling_shift_ps = $&worst_sampling
echo clock_supply_droop_shift_ps = $&worst_line
.endc
.end

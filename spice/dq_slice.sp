* DQ slice
.subckt dq_slice pad strobe cal rst start_rise1 start_rise0 start_fall1 start_fall0
+ vref5 vref4 vref3 vref2 vref1 vref0
+ trimr5 trimr4 trimr3 trimr2 trimr1 trimr0
+ trimf5 trimf4 trimf3 trimf2 trimf1 trimf0
+ deskew4 deskew3 deskew2 deskew1 deskew0
+ phaser2 phaser1 phaser0 phasef2 phasef1 phasef0
+ qr3 qr2 qr1 qr0 clkr200 qf3 qf2 qf1 qf0 clkf200
+ vbn vbp vdd_clock vdd vss

* Receive and compare against Vref
Xpad pad padin vdd vss pad_rx
Xvref vref5 vref4 vref3 vref2 vref1 vref0 vref vdd vss vref_ladder
Xpreamp padin vref cal outp outn vdd vss preamp

* Preamp outputs run about 40 um to the slicer pair
Cwire_outp outp vss 8f
Cwire_outn outn vss 8f

* Slicers, rising and falling strobe edges
Xslicer_r outp outn clkr trimr5 trimr4 trimr3 trimr2 trimr1 trimr0 qr qrb vdd vss slicer
Xslicer_f outp outn clkf trimf5 trimf4 trimf3 trimf2 trimf1 trimf0 qf qfb vdd vss slicer

* Deskew and clock split, on the byte's clock supply, so that the DQ's own traffic does not move its clock
Xdeskew strobe deskew4 deskew3 deskew2 deskew1 deskew0 strobe_late vbn vbp vdd_clock vss deskew_line
Xdriver strobe_late phaser2 phaser1 phaser0 phasef2 phasef1 phasef0 clkr clkf vdd_clock vss clock_driver

* Clock wires to the slicers and demultiplexers, about 60 um each
Cwire_clkr clkr vss 10f
Cwire_clkf clkf vss 10f

* Demultiplex 1:4
Xdemux_r qr clkr rst start_rise1 start_rise0 qr3 qr2 qr1 qr0 clkr200 vdd vss demux4
Xdemux_f qf clkf rst start_fall1 start_fall0 qf3 qf2 qf1 qf0 clkf200 vdd vss demux4
.ends dq_slice

* Clock driver
.subckt clock_driver in phase_r2 phase_r1 phase_r0 phase_f2 phase_f1 phase_f0 outp outn vdd vss

* Split the clock
* The outn path has five inverters against the outp path's four, so at equal codes outn rises 30 to 45 ps more
* than half a period after outp for a 50 % input. That takes up part of the high phase that the strobe path loses
* at most taps and corners, so that training leaves the phase trims off their end codes.
XMP1 p1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN1 p1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Delay outn's input by two inverters of the first stage's size, 40 to 67 ps over the corners
XMP5 a1 in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN5 a1 in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP6 a2 a1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN6 a2 a1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Drive the trimmed nodes p2 and n2, whose strength against the unit load sets the step
XMP3 p2 p1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN3 p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMP4 n2 a2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN4 n2 a2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Restore the edge after the trimmed node, fanout of about two into the output stage
XMP7 p3 p2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=10.58
XMN7 p3 p2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.38
XMP8 n3 n2 vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=0.15 nf=2 ad=0.725 as=1.45 pd=5.58 ps=10.58
XMN8 n3 n2 vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 nf=2 ad=0.348 as=0.696 pd=2.98 ps=5.38

* Drive a slicer clock, a demux4 clock and 10 fF of wire with rising edges within about 50 ps
* The pull-up is three times the pull-down, because the slicer resolves on the rising edge.
XMP11 outp p3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=2 ad=1.827 as=3.654 pd=13.18 ps=25.78
XMN11 outp p3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=8.98
XMP12 outn n3 vdd vdd sky130_fd_pr__pfet_01v8 w=12.6 l=0.15 nf=2 ad=1.827 as=3.654 pd=13.18 ps=25.78
XMN12 outn n3 vss vss sky130_fd_pr__nfet_01v8 w=4.2 l=0.15 nf=2 ad=0.609 as=1.218 pd=4.78 ps=8.98

* Drive the outp trim gate lines, one inverter four times minimum for each unit load
* A node edge kicks the gate lines through the varactors, so every line is held equally stiff.
XR0BP r0_b phase_r0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR0BN r0_b phase_r0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR0TP r0_t r0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR0TN r0_t r0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1BP r1_b phase_r1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1BN r1_b phase_r1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR1TP r1_t r1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR1TN r1_t r1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2BP r2_b phase_r2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2BN r2_b phase_r2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XR2TP r2_t r2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XR2TN r2_t r2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Load p2 with binary varactor pairs, 1, 2 and 4 units for phase_r0 to phase_r2
* An NMOS varactor gated by the bit and a PMOS one gated by its complement add about the same
* charge on both edges. The 0.7/0.5 um unit keeps the step within 20 ps at ss and ss_cold.
XVR0N p2 r0_t p2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVR0P p2 r0_b p2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVR1N p2 r1_t p2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVR1P p2 r1_b p2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVR2N p2 r2_t p2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVR2P p2 r2_b p2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98

* Drive the outn trim gate lines, one inverter four times minimum for each unit load
* A node edge kicks the gate lines through the varactors, so every line is held equally stiff.
XF0BP f0_b phase_f0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF0BN f0_b phase_f0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF0TP f0_t f0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF0TN f0_t f0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1BP f1_b phase_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF1BN f1_b phase_f1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF1TP f1_t f1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF1TN f1_t f1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=2 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2BP f2_b phase_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF2BN f2_b phase_f2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XF2TP f2_t f2_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 m=4 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XF2TN f2_t f2_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Load n2 with binary varactor pairs, 1, 2 and 4 units for phase_f0 to phase_f2
* An NMOS varactor gated by the bit and a PMOS one gated by its complement add about the same
* charge on both edges. The 0.7/0.5 um unit keeps the step within 20 ps at ss and ss_cold.
XVF0N n2 f0_t n2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVF0P n2 f0_b n2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVF1N n2 f1_t n2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVF1P n2 f1_b n2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 m=2 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVF2N n2 f2_t n2 vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
XVF2P n2 f2_b n2 vdd sky130_fd_pr__pfet_01v8 w=0.7 l=0.5 nf=1 m=4 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends clock_driver

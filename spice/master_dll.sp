* Master DLL

* Replica of a master stage with a tap's load
.subckt replica_stage in out vbn vbp vdd vss
Xstage in out vbn vbp vdd vss delay_stage

* Tap load and wire, as on each stage output of master_line
XTP tap out vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XTN tap out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Cwire out vss 2f
.ends replica_stage

* Detector behind two clock buffers with equal loads
.subckt detector_side reference line early decided vdd vss
Xbuffer_ref reference ref_buffered vdd vss clock_buffer
Xbuffer_line line line_buffered vdd vss clock_buffer

* Level shifter behind a buffer of its own, so that the reference buffer drives a buffer input
Xbuffer_shift ref_buffered ref_shifted vdd vss clock_buffer
Xdetector ref_shifted line_buffered early decided vdd vss phase_detector

* Dummy buffer on the line buffer, the load that the level shifter's buffer puts on the reference buffer
Xdummy_buffer line_buffered dummy_buffered vdd vss clock_buffer

* Dummy of the detector's clock input on the reference buffer, the load that the detector puts on the line buffer
* Copies of XMCP and XMCN, loaded as clkb is by the first-stage tail and the two resets
XDCP dummy_clkb ref_buffered vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDCN dummy_clkb ref_buffered vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDT vdd dummy_clkb vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=2 ad=1.74 as=3.48 pd=12.58 ps=24.58
XDR1 vss dummy_clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDR2 vss dummy_clkb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends detector_side

* Master DLL
.subckt master_dll ref code5 code4 code3 code2 code1 code0 early decided vbn vbp vdd vss

* Line and bias
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd vss control_dac
Xline line_in line_out vbn vbp vdd vss master_line

* Replica stage in front of both the line and the reference buffer
* Exactly eight stages then lie between the two buffers' inputs, and both buffers take a starved stage's edge.
* The line's first stage also takes a starved edge, as the other seven do.
Xreplica ref line_in vbn vbp vdd vss replica_stage

* Dummy next stage on the line's output, the load that the line's first stage puts on the replica
Xline_next line_out line_next vbn vbp vdd vss delay_stage

* Detector behind the two buffers
Xdetector_side line_in line_out early decided vdd vss detector_side
.ends master_dll

* Master DLL
.subckt master_dll ref code5 code4 code3 code2 code1 code0 early decided vbn vbp vdd vss

* Line and bias
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd vss control_dac
Xline ref line_out vbn vbp vdd vss master_line

* Detector behind identical buffers
Xbuffer_ref ref ref_buffered vdd vss clock_buffer
Xbuffer_line line_out line_buffered vdd vss clock_buffer
Xdetector ref_buffered line_buffered early decided vdd vss phase_detector
.ends master_dll

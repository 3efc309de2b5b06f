* Slave bias
.subckt slave_bias code5 code4 code3 code2 code1 code0 vbn vbp vdd vss

* Copy the master's DAC, so that the slave and deskew lines run at the master's delay for the same code
Xdac code5 code4 code3 code2 code1 code0 vbn vbp vdd vss control_dac

* Decouple both outputs against the kick of a burst's start, about 61 pF each
* The slave line and eight deskew lines, 264 unit stages, pull the bias when a burst starts from rest, and the
* DAC takes it back over tens of nanoseconds. 24 cells of 25 x 25 um, each a MIM capacitor on met3 with a second
* on met4 above it, keep every slicer clock edge of a ten-pulse burst within 2.6 ps of the same edge on an ideal
* bias at tt and the first within 1.8 ps at every corner. 15,000 um2 each, 30,000 um2 for both outputs.
* Use MIM rather than MOS. In a sizing run a 5 um wide MOS gate with source, drain and body tied added about
* 3.5 fF whatever its length, its overlap alone, and the kit's varactor model overflowed at ff in a larger size.
XCP3 vbp vdd sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=24
XCP4 vbp vdd sky130_fd_pr__cap_mim_m3_2 w=25 l=25 m=24
XCN3 vbn vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25 m=24
XCN4 vbn vss sky130_fd_pr__cap_mim_m3_2 w=25 l=25 m=24
.ends slave_bias

* Pad receiver
.subckt pad_rx pad out vdd vss

* terminate, four 240 ohm legs with heads counted give 60 ohm and carry 5 mA at 300 mV
XRT1 pad vss vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRT2 pad vss vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRT3 pad vss vss sky130_fd_pr__res_high_po w=5.73 l=2.95
XRT4 pad vss vss sky130_fd_pr__res_high_po w=5.73 l=2.95

* clamp to the rails, 60 um of junction edge each
XDN vss pad sky130_fd_pr__diode_pw2nd_05v5 area=24 perim=60
XDP pad vdd sky130_fd_pr__diode_pd2nw_05v5 area=24 perim=60

* estimate the 60 um bond pad on met5 at 40 fF
* The receiver's input pair adds about 120 fF, which brings the pad to 200 fF.
Cwire_pad pad vss 40f

* route to the receiver
Rout pad out sky130_fd_pr__res_generic_m3 w=2 l=20
.ends

* Strobe path
.subckt strobe_path dqs_t dqs_c gate_en idle tap2 tap1 tap0 spine vbn vbp vdd vss

* Receive DQS
Xpad_t dqs_t pad_t vdd vss pad_rx
Xpad_c dqs_c pad_c vdd vss pad_rx
Xreceiver pad_t pad_c idle strobe_rx vdd vss dqs_rx

* Gate, and the byte's coarse tap in eighths of the period
Xgate strobe_rx gate_en strobe_gated vdd vss dqs_gate
Xslave strobe_gated tap2 tap1 tap0 strobe_shifted vbn vbp vdd vss slave_line

* Spine, tapered to eight deskew lines
* Plain inverters, not starved stages: at the locked current a starved stage stalls above a fanout of about 1.2,
* so a starved taper to eight deskew inputs would need some twenty stages. The untracked delay is taken up by the deskew.
* Each deskew input is about 12 fF of gate, so the last stage drives about 96 fF plus the wire, with a taper of about 3.
XMspine1p spine_first strobe_shifted vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* The first nfet is 0.6 um against the taper's 0.42, so that the first stage trips early enough on the slave's
* slow rising edge to keep the strobe's high time. At 0.42 um the spine shortened it by 12 ps at tt and 25 ps at
* ss_cold, and now it changes it by +4 and -1 ps.
XMspine1n spine_first strobe_shifted vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 nf=1 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMspine2p spine_second spine_first vdd vdd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
XMspine2n spine_second spine_first vss vss sky130_fd_pr__nfet_01v8 w=1.25 l=0.15 nf=1 ad=0.3625 as=0.3625 pd=3.08 ps=3.08
XMspine3p spine_third spine_second vdd vdd sky130_fd_pr__pfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XMspine3n spine_third spine_second vss vss sky130_fd_pr__nfet_01v8 w=3.75 l=0.15 nf=1 ad=1.0875 as=1.0875 pd=8.08 ps=8.08
XMspine4p spine spine_third vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMspine4n spine spine_third vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* The spine runs about 400 um along the byte
Cwire_spine spine vss 80f
.ends strobe_path

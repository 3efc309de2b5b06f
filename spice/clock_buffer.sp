* Clock buffer
.subckt clock_buffer in out vdd vss

* Input inverter, small to keep the load on the line's output light
XMP1 mid in vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMN1 mid in vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Output inverter, 45 to 60 ps edges (20 to 80 %) into 20 fF
XMP2 out mid vdd vdd sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58
XMN2 out mid vss vss sky130_fd_pr__nfet_01v8 w=2.25 l=0.15 nf=1 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
.ends clock_buffer

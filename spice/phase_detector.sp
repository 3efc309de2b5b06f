* Phase detector
.subckt phase_detector ref fb early vdd vss

* Map ref onto 0.2 to 0.8 V (vdd/9 + ref/3) with 1 kohm source, 6, 2 and 10 units of 17.5 kohm in parallel
XRref0 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRref1 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRref2 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRref3 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRref4 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRref5 ref sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRup0 vdd sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRup1 vdd sample vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown0 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown1 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown2 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown3 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown4 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown5 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown6 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown7 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown8 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRdown9 sample vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4

* Replica divider with ref held at vdd/2, so the decision falls at the 50 % point of ref
* The two sides match in ratio and in source resistance at every corner, so kickback lands alike.
XRlevelup0 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRlevelup1 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRlevelup2 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRlevelup3 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRlevelup4 vdd level vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown0 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown1 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown2 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown3 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown4 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown5 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown6 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown7 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown8 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown9 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown10 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown11 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4
XRleveldown12 level vss vss sky130_fd_pr__res_xhigh_po_0p35 l=2.4

* Data slicer copy at trim code 32, early is its qb
Xslicer sample level fb vdd vss vss vss vss vss late early vdd vss slicer
.ends phase_detector

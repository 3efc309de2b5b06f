* Deskew line
.subckt deskew_line in code4 code3 code2 code1 code0 out vbn vbp vdd vss

* Eight starved stages on the master's bias, non-inverting
* Six loaded nodes share the reach, and the varactors are two thirds of the length that once gave
* a 444 to 518 ps reach. The shorter reach, about 300 ps at ss_cold, keeps a 562 ps high phase
* through every code, where the longer one lost it from code 28.
* The last stage carries no load, so the output edge does not depend on the code.
* Scale 4 keeps the varactors' fixed junction load small against each node.
* Switches at half the stage's size let each node settle within a half period, so that the first strobe pulse
* after static low leaves within 10 ps of the steady delay. At full size a node still stood tens of millivolts
* off its rail at the next edge, held by the next stage's slow edge through its gate-drain capacitance, and the
* first pulse left code 31 16.7 ps late at tt. Half size also lowers each node's load, which lengthens the reach.
X1 in n1 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X2 n1 n2 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X3 n2 n3 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X4 n3 n4 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X5 n4 n5 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X6 n5 n6 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X7 n6 n7 vbn vbp vdd vss delay_stage scale=4 switch=0.5
X8 n7 out vbn vbp vdd vss delay_stage scale=4 switch=0.5

* Decode code4..code2 to a seven-segment thermometer, minimum size as the outputs are static
* d1 = not(code4 | code3 | code2)
XD1P1 g1a code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P2 g1b code3 g1a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1P3 d1 code2 g1b vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N1 d1 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N2 d1 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD1N3 d1 code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d2 = not(code4 | code3)
XD2P1 g2a code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2P2 d2 code3 g2a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N1 d2 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD2N2 d2 code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d3 = not(code4 | (code3 & code2))
XD3P1 g3a code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P2 d3 code3 g3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3P3 d3 code2 g3a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N1 d3 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N2 d3 code3 g3b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD3N3 g3b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d4 = not(code4)
XD4P1 d4 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD4N1 d4 code4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d5 = not(code4 & (code3 | code2))
XD5P1 d5 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P2 d5 code3 g5a vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5P3 g5a code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N1 d5 code4 g5b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N2 g5b code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD5N3 g5b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d6 = not(code4 & code3)
XD6P1 d6 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6P2 d6 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6N1 d6 code4 g6a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD6N2 g6a code3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* d7 = not(code4 & code3 & code2)
XD7P1 d7 code4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7P2 d7 code3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7P3 d7 code2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7N1 d7 code4 g7a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7N2 g7a code3 g7b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XD7N3 g7b code2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Drive every varactor gate from a local inverter four times minimum
* A node edge kicks the gate lines through the varactors, so a stiff line keeps each load's
* full charge, and the bits behave alike whatever drives the code pins.
XC0BP c0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC0BN c0_b code0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC0TP c0_t c0_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC0TN c0_t c0_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1BP c1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1BN c1_b code1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XC1TP c1_t c1_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XC1TN c1_t c1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT1P t1 d1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT1N t1 d1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB1P tb1 t1 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB1N tb1 t1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT2P t2 d2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT2N t2 d2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB2P tb2 t2 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB2N tb2 t2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT3P t3 d3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT3N t3 d3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB3P tb3 t3 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB3N tb3 t3 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT4P t4 d4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT4N t4 d4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB4P tb4 t4 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB4N tb4 t4 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT5P t5 d5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT5N t5 d5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB5P tb5 t5 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB5N tb5 t5 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT6P t6 d6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT6N t6 d6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB6P tb6 t6 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB6N tb6 t6 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT7P t7 d7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XT7N t7 d7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XB7P tb7 t7 vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XB7N tb7 t7 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Load n1 with the binary bits, one LSB for code0 and two for code1
* 0.72 and 0.74 um long, 1.3 times two thirds of the first tuning: with the half-size switches a segment grew to
* five LSB, and the step at every fourth code reached 24.3 ps at ss. At these lengths a segment is four LSB again.
* Each load is an NMOS varactor gated by the bit and a PMOS varactor gated by its complement,
* so the added charge is about the same for rising and falling edges.
* n1 carries no segment, so the LSB stays the same size as the segments fill.
XL0N n1 c0_t n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL0P n1 c0_b n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.72 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1N n1 c1_t n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.74 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XL1P n1 c1_b n1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.74 nf=1 m=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Slow the rise of n1 with an NMOS varactor held on
* X1 alone sees the sharp input edge, and without this load n1's low phase came out 23 ps short
* of the input's high phase at tt. The varactor loads n1 mostly while it is low, so it delays
* the rise more than the fall, and it brings a 50 % clock's duty error within 4 ps at codes 0 and 31 at tt.
XFN n1 vdd n1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.55 nf=1 m=3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Load n2 to n7 with the thermometer segments, four LSB each, one varactor pair a node
* A later segment lands on nodes already slowed by the earlier ones and adds less per um,
* so the lengths rise from segment 1 to 6. Segment 7 is shorter again, because a longer one
* added more than four LSB in simulation. Every length is two thirds of that first tuning.
* Segment 1
XSN1_2 n2 t1 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_2 n2 tb1 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1_3 n3 t1 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_3 n3 tb1 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1_4 n4 t1 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_4 n4 tb1 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1_5 n5 t1 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_5 n5 tb1 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1_6 n6 t1 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_6 n6 tb1 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN1_7 n7 t1 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP1_7 n7 tb1 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 2
XSN2_2 n2 t2 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_2 n2 tb2 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2_3 n3 t2 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_3 n3 tb2 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2_4 n4 t2 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_4 n4 tb2 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2_5 n5 t2 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_5 n5 tb2 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2_6 n6 t2 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_6 n6 tb2 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN2_7 n7 t2 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP2_7 n7 tb2 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 3
XSN3_2 n2 t3 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_2 n2 tb3 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3_3 n3 t3 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_3 n3 tb3 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3_4 n4 t3 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_4 n4 tb3 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3_5 n5 t3 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_5 n5 tb3 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3_6 n6 t3 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_6 n6 tb3 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN3_7 n7 t3 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP3_7 n7 tb3 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.43 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 4
XSN4_2 n2 t4 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_2 n2 tb4 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4_3 n3 t4 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_3 n3 tb4 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4_4 n4 t4 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_4 n4 tb4 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4_5 n5 t4 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_5 n5 tb4 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4_6 n6 t4 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_6 n6 tb4 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN4_7 n7 t4 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP4_7 n7 tb4 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.45 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 5
XSN5_2 n2 t5 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_2 n2 tb5 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5_3 n3 t5 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_3 n3 tb5 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5_4 n4 t5 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_4 n4 tb5 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5_5 n5 t5 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_5 n5 tb5 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5_6 n6 t5 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_6 n6 tb5 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN5_7 n7 t5 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP5_7 n7 tb5 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 6
XSN6_2 n2 t6 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_2 n2 tb6 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6_3 n3 t6 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_3 n3 tb6 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6_4 n4 t6 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_4 n4 tb6 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6_5 n5 t6 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_5 n5 tb6 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6_6 n6 t6 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_6 n6 tb6 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN6_7 n7 t6 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP6_7 n7 tb6 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.48 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Segment 7
XSN7_2 n2 t7 n2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_2 n2 tb7 n2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN7_3 n3 t7 n3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_3 n3 tb7 n3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN7_4 n4 t7 n4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_4 n4 tb7 n4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN7_5 n5 t7 n5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_5 n5 tb7 n5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN7_6 n6 t7 n6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_6 n6 tb7 n6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSN7_7 n7 t7 n7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XSP7_7 n7 tb7 n7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.47 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends deskew_line

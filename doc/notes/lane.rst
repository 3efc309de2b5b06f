Lane design notes
=================

These notes cover the levels above the blocks (``dq_slice``, ``strobe_path``,
``master_dll``) and the lane bench. Every figure comes from scratch schematic
runs of the lane deck at tt, with 64 PRBS7 bits at deskew code 16, unless
stated otherwise.

Design failures and fixes
-------------------------

Starved spine did not swing
   The spine was two ``delay_stage`` cells at scales 2 and 6, and then four at
   scales 2, 5, 12 and 28. Each deskew input is a scale 4 stage, so the last
   spine stage drives 32 units and about 80 fF of wire. At the locked current a
   starved stage stalls above a fanout of about 1.2, and the spine output
   reached only 0.59 V, then 1.69 V with slow edges that the deskew line could
   not pass. The spine is now four plain inverters with a taper of about 3.
   Its 222 ps are not tracked by the loop and are taken up by the deskew.

Strobe duty shrank through the starved lines
   The strobe reached the slicer clocks with its high time 337 ps short of
   625 ps, so the two slicers sampled 328 ps apart from their ideal spacing,
   and a deskew line at code 31 stopped toggling. The receiver's deliberate
   idle offset lost 74 ps on the slow edges behind the channel, the slave line
   30 ps and the deskew line 225 ps. The deskew line alone loses only 37 ps
   for a 50 % input, because a short phase shrinks more in each stage that is
   near its speed limit. The receiver now applies its idle offset only while
   the gate is closed, and the slave line and deskew line were rebalanced for
   equal rise and fall.

Lane too slow to simulate
   The first lane took 10 s of CPU a simulated nanosecond. The seven deskew
   lines that only load the spine were full lines, and the transient's
   maximum step was 10 ps. The seven lines are now modelled by their first two
   stages (two full lines at codes 0 and 31 remain in the calibration run,
   where they measure the deskew step), the maximum step is 25 ps, and the
   run begins 6 ns before the preamble, since the operating point already
   settles every bias.

Strobe edges paired across a lost pulse
   The first pulse after the preamble can be narrowed away inside the path, so
   pairing the first edges of each node gave a receiver delay of 11 ns. The
   bench now pairs the last eight rising edges of each node, which all reach
   the slicer clock before the run ends.

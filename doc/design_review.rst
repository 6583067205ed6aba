Second review of the plan: cases
================================

These cases came from a second reading of the HESPER plan and specification ("Cases from a second review of the
plan"). Each is restated briefly here, with what the project did about it. "Holds" means that reading the plan
again confirmed the failing case; the status line says what was built or run.

1. The watchdog's asynchronous clear can cut a clock that has already returned
-------------------------------------------------------------------------------
Holds for the plan. The watchdog declares the reference lost after four clk_reg cycles with no heartbeat change
and clears the output gate asynchronously. If the reference comes back before that clear (an outage shorter than
the detection time), clk_smp is already running again through the still-open gate, and the clear can land inside
a high phase, giving a pulse far under the 125 ps minimum. The loop run's 60 ns outage always clears before the
return, so it cannot show this.

Rule for the watchdog (not built yet): on loss, first drop the enable through the gate's own retiming, which only
acts while the gate's input is low; assert the asynchronous clear only some clk_reg cycles later, so it can only
act on an output that has already stopped low. The events deck sweeps outages of 20 to 80 ns.

Status: not built yet (the watchdog and the events deck are on the pending list with this rule).

2. Skew between binary code bits can shorten an output period
--------------------------------------------------------------
Holds for the plan. A multi-bit binary change of the deskew code (15 to 16) or of the line code at a carry (band 3
to band 4) passes through intermediate codes when the bits arrive at different times; an output edge crossing the
deskew line in that gap sees a code far from both ends (code 0 instead of 15 or 16), so one output period can
shrink by many LSBs (below 297 ps), not by the one LSB that a single update promises. The co-simulation bridges
switch every bit together and no deck moves the deskew code, so nothing showed it.

Rule: retime the codes in matched flops beside their loads, with the deskew code changing only between output
edges; set a bit-to-bit skew limit for the routed logic, and simulate deskew 15 to 16 and band 3 to 4 at that skew.

Status: still open, and listed on the pending list (the flow that would give the skew, and the deck that moves
the deskew code under skew, are not built yet).

3. Mismatch can cancel the receiver offset that keeps a lost reference quiet
----------------------------------------------------------------------------
Holds for the plan. With 15 mV sigma per device instance, a single-instance input pair has about 21 mV of input
offset sigma, so a 20-40 mV built-in offset is only one or two sigma: some parts would rest high or near the trip
point, and noise would make the output chatter while the reference is lost.

What was built and run: the receiver draws each input device as four parallel instances and sets its built-in
offset by fin ratios (4:1 on the n pair, 3:1 on the p pair). Its bench measures the offset at every corner (41.5
mV at ff, the least; 49.1 mV at tt; 63.3 mV at ss), and a seeded mismatch script (every device instance of the
receiver given a DELVTRAND from N(0, 15 mV), seeds 1 to 20) gave at ff a mean of 44.0 mV, a sigma of 11.7 mV and
mean - 3 sigma = 8.9 mV, the least seed 21.3 mV: every seed rests low, but the noise margin is thin, and the
offset now lies above the plan's 20-40 mV. The duty error stays within the receiver's 1.0% share (0.25 to 0.79%).

Status: still open, and listed: the margin is thin, the check is a script and not yet a signoff bench, and it
ran at ff only.

4. A second shift written before the first has finished has no defined result
------------------------------------------------------------------------------
Holds for the plan: the register map had no busy bit and did not say what a second write does.

Fixed in the logic: a shift-busy status bit is set from the write until the last step is done, a shift written
while busy is ignored, and the status register reports the selected phase. The logic bench has a case for it.

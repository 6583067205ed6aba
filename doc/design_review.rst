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
See the receiver's entry in the project's review table for what the receiver bench measured; the rule stands as
written there: the built-in offset must exceed the receiver's 3-sigma input offset plus a noise margin at every
corner, within the duty budget, checked with mismatch samples at equal inputs.

4. A second shift written before the first has finished has no defined result
------------------------------------------------------------------------------
Holds for the plan: the register map had no busy bit and did not say what a second write does.

Fixed in the logic: a shift-busy status bit is set from the write until the last step is done, a shift written
while busy is ignored, and the status register reports the selected phase. The logic bench has a case for it.

Loop design failures
====================

Each entry gives what failed in the loop bench, its cause and the fix.

Divider count off by one with an ideal divider
   The count of tank edges between divider edges read 33 and 31 in
   alternate periods although the divider divided by 32. The divider's
   delay was close to a whole number of tank periods, so its edges fell
   within a picosecond of a tank edge and moved to either side of it.
   The divider edges are now moved back by their mean phase against the
   tank edges, to midway between two tank edges, before the count.

First divided period short after reset
   The divider run counted 30 tank cycles in the first period after the
   TSPC reset was released at 1 ns. The CML stages were still starting
   from the tank kick and gave a divide-by-4 edge half a period early. The
   reset is now held for 3 ns in the oscillator runs and 4 ns in the
   transistor run, after which the first period is whole.

Detector started with a pump pulse pending
   The settling run slipped a cycle at the start. The operating point left
   the PFD's divider flop set, so the first reference edge cleared it and
   the divider edge that followed opened a dn pulse for a whole period. The
   bench now starts both detector flops cleared with .ic and fails the run
   if up or dn is high before the first edge.

Watchdog set at the start of the transistor run
   ref_lost rose 0.2 ns after lost_clr fell, before any reference edge. The
   watchdog's counter can come out of the operating point full, and only
   clk_logic edges clear it. lost_clr is now held until the reference has
   run 1.5 periods.

First reference edge swallowed by the multiplexer
   The detector saw its first reference edge one period late, so the
   divider edge before it drove a dn pulse for a whole period. At tt,
   refmux leaves its operating point with neither input enabled and needs
   one whole pulse on ref_a for its synchroniser and enable flops.
   Setting those flops with .ic did not hold. The bench now sends one
   pre-roll pulse while the divider is held in reset. At slow the pulse
   reached the detector, because there the multiplexer already passed
   ref_a, so the bench now probes again without the pulse in that case.

Control input of the VCO left out of the loop
   The transistor run gave a correction ratio of 0.59, and vctrl moved as a
   ramp without the step that C2 should show after each pump pulse. The
   varactor gates and their bias resistors put about 2.8 pF in series with
   about 0.5 kohm on vctrl, four and a half times the filter's C2. The settling run now
   loads vctrl with that R-C, measured at the corner, and drives the
   behavioural VCO from the capacitor's voltage. The filter itself was not
   changed (see the loop note for the effect on the phase margin).

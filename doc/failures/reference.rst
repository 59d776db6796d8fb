.. ----------------------------------------------------------------------------
.. reference.rst  Design failures of the reference path
.. ----------------------------------------------------------------------------

=====================================
Reference path design failures
=====================================

1 refmux held by a dead input at power-up
=========================================

The first refmux released a dead side only through ref_lost. In the hold
bench at tt and 125 C the operating point left input B enabled while B was
never driven, so A's request waited on B's enable for ever and ref never
toggled (clk_logic made no edge). Any dead side that powers up enabled does
the same in silicon, and ref_lost cannot help because it flips the select to
the dead side. The fix is a starvation timer on each side: the picked input
counts its own rising edges while the other side still holds its enable and
clears that side at the fourth. A live input lets go within 1.5 of its periods,
so the timer only ever clears a dead one, and ref_lost no longer needs an
asynchronous path into the flip-flops.

2 Stimulus times rounded in the PWL sources
===========================================

The first benches wrote PWL times with six significant digits. Past 10 us that
is a 100 ps grid, so 30 ps edges collapsed and ngspice warned of
non-increasing PWL time points. Times are now written with twelve digits.

3 Switching run over its time
=============================

The first switching run covered 1.9 us with a 20 ps step and ran past
4 minutes at tt, because the kit's MOS model costs about 0.7 ms a time point
for the 400 devices. The events were moved closer together (1.05 us in all)
and the step limit raised to 100 ps, which still gives 80 points a reference
period.

Second review of the plan
=========================

Cases found by reading the specification and the plan, each checked against
the design as built. The first review (faults R1-R9) and the runs that show
each of its findings are in ``docs/review.md``.

Case 1: a trim that ends too negative passes the code-0 row
-----------------------------------------------------------

The pass device only sinks current. At code 0 the loop can only turn it off,
so any residual offset that asks for a negative coil current gives 0 uA,
however large it is. A calibration that ends with a negative residual, from
a trim polarity slip or a shift at CAL exit, would show i0 = 0 at code 0
and a legal cycle count, and would pass both calibration rows while the
low codes carry no current at all. The static benches find their own trim
word in their .control, so they never see the word that the logic found.

The case held for the plan. The calib bench now measures a small code as
well: after the calibration by the logic it holds code 0 and then code 4,
and prints as ``i0_ua`` the larger of the largest code-0 current and
``|I(4) - 4 x 78.43 uA|``, so that a residual of either sign shows
(``benches/calib.sp``, measured by ``benches/meas/post.py``; the tests in
``tests/test_meas.py`` check both signs).

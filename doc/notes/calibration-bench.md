# Calibration bench

The first bench read each trip point from the first decision after a new operating point, which ngspice reached only through gmin stepping, and it took the trim step as the average from code 0 to code 31. Neither matches conversion, where a comparator has decided many times before, and a residual can only be judged against the step next to the code it sits on.

The bench now runs the search and every trial in one transient. It stops in phase 1 of each cycle, changes its sources with `alter` and resumes, so no trial pays for an operating point. The comparators sit behind a copy of the adder's output (the right-plate reset on p1 and 0.36 pF a side), and the left plates of that copy step on p2d as the adder's branches do at charge redistribution. Each trial cycle follows a cycle with a 20 mV input whose sign alternates from trial to trial. The trip point is the comparator input at the pc edge, halfway between the last inputs that gave each decision.

Trapezoidal integration halved the run time, but at slow_cold it made the decisions near balance wander, so a code measured twice gave trip points 1.3 mV apart and a window missed its trip point. Gear integration gives repeatable points there, and the bench keeps it.

The largest local step is taken over the major carry (15 to 16) and the step from the code found to the next one up. At slow_hot it reached 2.40 mV over eight samples, against an average step of 1.7 mV, because the binary-weighted MOS units of each bit share one mismatch draw in the schematic (mult = 2^k), so each carry adds the errors of whole bits.

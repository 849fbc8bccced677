# Calibration bench

The first bench read each trip point from the first decision after a new operating point, which ngspice reached only through gmin stepping, and it took the trim step as the average from code 0 to code 31. Neither matches conversion, where a comparator has decided many times before, and a residual can only be judged against the step next to the code it sits on.

The bench now runs the search and every trial in one transient. It stops in phase 1 of each cycle, changes its sources with `alter` and resumes, so no trial pays for an operating point. The comparators sit behind a copy of the adder's output (benches/adder_output.sp): the right-plate reset on p1, 0.36 pF a side, and left plates that sample the bench's source in phase 1 and are shorted to each other in phase 2, as the adder's branches are. After each code change the comparators make two decisions of opposite sign, and the bisection trials then fall on both sides. The trip point is the comparator input 0.5 ns ahead of the pc edge, halfway between the last inputs that gave each decision. With the inputs floating in phase 2, reading at the pc edge itself took in the first kickback of the input pair, about 2.5 mV.

Three bench faults were found on the way.

- Trapezoidal integration halved the run time, but at slow_cold it made decisions near balance wander, so a code measured twice gave trip points 1.3 mV apart. Gear integration gives repeatable points, and the bench keeps it. The same goes for xtrtol: at 3 it moved the code found and the trip points by up to 1 mV, so the bench keeps ngspice's trtol of 1.
- The first copy of the adder's output used the switches of the adder's 144 fF x1' branch on the whole 0.36 pF. At slow_cold its left plates did not settle in phase 1, and a trial after a +20 mV decision read about 1 mV above one after a -20 mV decision. The copy's switches are now 2.5 times wider, as the adder's would be for that capacitance.
- A first record was linearised to the nominal end of the transient, which the run never reached, so half of it was zero and the supply level taken from it was 0 V. The record is now written on the simulator's own time points.

The largest local step is taken over the major carry (15 to 16) and the step from the code found to the next one up. The windows for the ends are aimed along the chord from the code found to code 16, since one local step can be half the average.

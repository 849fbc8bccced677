# Trip points from a fresh operating point

The comparator bench and our trim studies find each trip point by bisection, and every trial starts from a new operating point. With mismatch, some trip points came out several millivolts off and out of order: one comparator at fast_cold gave 5.1 mV at code 14, while a sweep of the same circuit put that trip between -1 and 0 mV, and inputs 0.07 mV apart gave opposite decisions.

Two causes were found, both in the bench:
- The NOR latch that holds qh is bistable, and the operating point left it wherever the solver's path ended, sometimes near its balance point. It then resolved during the first nanoseconds of the trial, and its swing reached dp and dn through the wiring capacitance (a few tenths of a femtofarad), which moved dp against dn by up to 2.6 mV before pc rose. The bench now sets qh and ql low with `.ic`, and the trip points came out in order, with the dp and dn difference before pc below a nanovolt.
- Trapezoidal integration moved decisions near balance (as on the calibration bench), so the bench now uses gear.

Dropping the small coupling capacitors between the two comparators (0.04 to 0.2 fF) changed one trip point of the first runs by 4.4 mV. Real crosstalk between the comparators accounts for at most 0.35 mV of that (doc/notes/calibration-bench.md), and the rest came from the unsettled latch. The calibration bench runs one transient and never meets a fresh operating point after reset, so it was not affected.

# Calibration bench

The first bench read each trip point from the first decision after a new operating point, which ngspice reached only through gmin stepping, and it took the trim step as the average from code 0 to code 31. Neither matches conversion, where a comparator has decided many times before, and a residual can only be judged against the step next to the code it sits on.

The bench now runs the search and every trial in one transient. It stops in phase 1 of each cycle, changes its sources with `alter` and resumes, so no trial pays for an operating point. The comparators sit behind a copy of the adder's output (benches/adder_output.sp): the right-plate reset on p1, 0.36 pF a side, and left plates that sample the bench's source in phase 1 and are shorted to each other in phase 2, as the adder's branches are. After each code change the comparators make two decisions of opposite sign, and the bisection trials then fall on both sides. The trip point is the comparator input 0.5 ns ahead of the pc edge, halfway between the last inputs that gave each decision. With the inputs floating in phase 2, reading at the pc edge itself took in the first kickback of the input pair, about 2.5 mV.

Three bench faults were found on the way.

- Trapezoidal integration halved the run time, but at slow_cold it made decisions near balance wander, so a code measured twice gave trip points 1.3 mV apart. Gear integration gives repeatable points, and the bench keeps it. The same goes for xtrtol: at 3 it moved the code found and the trip points by up to 1 mV, so the bench keeps ngspice's trtol of 1.
- The first copy of the adder's output used the switches of the adder's 144 fF x1' branch on the whole 0.36 pF. At slow_cold its left plates did not settle in phase 1, and a trial after a +20 mV decision read about 1 mV above one after a -20 mV decision. The copy's switches are now 2.5 times wider, as the adder's would be for that capacitance.
- A first record was linearised to the nominal end of the transient, which the run never reached, so half of it was zero and the supply level taken from it was 0 V. The record is now written on the simulator's own time points.

The largest local step is taken over the major carry (15 to 16) and the step from the code found to the next one up. The windows for the ends are aimed along the chord from the code found to code 16, since one local step can be half the average.

## Run time and repeatability

One run at tt (sample 1, the drawn quantizer) took 112.7 s of user and system time for ngspice alone and 29,402 time points, 3.8 ms a point. The search to cal_done took 53.5 s (15,332 points for 47 clocks) and the trip points 57.6 s for about 43 clocks. Most points fall within 2 ns of the two clock edges and around 19 ns into the cycle, where the comparators decide. Through `signoff sim` a run took 1.9 core-minutes. With `.option klu` the same deck had not reached the end of the search after 15 minutes, so KLU is no way to shorten this bench.

The same run measured two codes twice, since its found codes repeated the carry codes. The low comparator gave 0.95 mV and 0.47 mV at code 15, and the high one -1.40 mV and -1.13 mV at code 16. A trip point therefore repeats only to about 0.3 to 0.5 mV between windows with different histories, which is as large as the gap seen between the search's decisions at zero input and the bisection's trip points. A local step is the difference of two such points, so part of the scatter in trim_step comes from the bench. The cause is crosstalk between the two comparators (below).

## Shorter runs

The logic raises cal_done 40 clocks after release, so the bisection now starts one clock later (43 clocks from the start instead of 47), and the run fails if cal_done has not risen by then. The windows of the next code up and of code 15 lie one measured step from a known trip point, so they reach 1.5 mV and take four halvings, for the same 0.19 mV as five halvings over 3 mV. The ends take four halvings over 2 mV plus 15 % of the distance, about 0.6 mV against the 16 mV range row. Only the vectors that the script and the record read are saved.

On the redrawn quantizer at tt (sample 1, with other runs sharing the machine) the new bench took 112.4 s of ngspice time (1.87 core-minutes), and the previous bench took 136.1 s on the same netlist. A run is now 81 clocks, or 68 to 74 where the code found repeats a carry code (4 of the 32 runs of the first attempt). Where the chord misses an end by more than its reach, the end windows are repeated and the run takes 95 clocks, which happened in 2 of the 32 runs, both times after a local step well below the average had set the slope.

The 1.5 core-minute aim is not met. Every clock costs about 340 time points, two thirds of them within 2 ns of the two clock edges, where the transistor-level clock generator, the switches of the adder copy and the comparator reset all move. A longer maximum step (3 ns) made a 20-clock run 2 % slower, and saving fewer vectors made it 2 % faster. The search alone is 44 clocks (about 60 s at tt), which leaves room for about 20 more clocks, while six windows with two history decisions each need at least 12 clocks before any halving. The redrawn quantizer is also slower per clock than the drawn one: its extracted netlist has 198 transistors against 182, of 316 in the bench, and 124 of them are trim units. Merging each bit's units into one multi-finger device would cut about 100 transistors, and since a code only moves channel capacitance between dp and dn, the binary weights should hold. That was not tried.

## Repeatability and crosstalk between the comparators

A diagnostic copy of the bench (tt, two samples of the drawn quantizer and two of the redrawn one) measured the code found again in windows that differ only in what the other comparator does: both bisecting as in the bench, or the other held at +20 mV or -20 mV.

| Quantizer, sample | Both bisecting | Other held at +20 mV | Other held at -20 mV |
|---|---|---|---|
| drawn, 1, high | -1.357 mV | -1.446 mV | -1.179 mV |
| drawn, 1, low | -0.839 mV | -0.928 mV | -0.662 mV |
| drawn, 2, high | -0.074 mV | -0.429 mV | -0.074 mV |
| drawn, 2, low | -0.177 mV | -0.177 mV | 0.000 mV |
| redrawn, 2, high | -0.521 mV | -0.787 mV | -0.432 mV |
| redrawn, 2, low | -0.536 mV | -0.802 mV | -0.447 mV |

A comparator's trip point moves by up to 0.35 mV with the other comparator's decision in the same cycle. The cause is coupling in the layout between the mirrored comparators, mostly set to set and clr to clr (0.2 fF each) and the latch nodes (0.08 fF), which face each other across the shared well rail. With the 22 coupling capacitors between the two comparators taken out of the extracted netlist, the same run gave -0.521 mV for the high comparator in all three cases. Windows with different histories differ in how the other comparator's trials fall, which explains the 0.3 to 0.5 mV that the drawn quantizer repeated to.

With the history held the same, the bench itself repeats. The code found measured after +20 and -20 mV, after -20 and +20 mV, again after +20 and -20 mV, and after seven decisions at zero input gave the same trip point to 0.0001 mV, or one halving (0.09 mV) away.

The gap to the search has a second part. At zero source the comparator input 0.5 ns before pc reads between +0.004 and -0.14 mV in both quantizers, the same to 0.0005 mV over 30 search cycles, because the adder copy's switches leave their charge on the floating plates. The search decides at that input, not at zero.

In conversion the two thresholds are about 27.6 mV apart, so the low comparator decides high whenever the high one is near balance, and the high comparator decides low whenever the low one is. Calibration and the bench have both near balance at once, so the trim they find is off from the conversion case by up to about 0.3 mV. Shielding the upper channels from each other (a vdd line in metal2 along the shared rail) should remove most of it. That was not tried, and the bench still bisects both comparators together.

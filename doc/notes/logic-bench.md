# Logic bench

The trim search and the feedback register are checked in RTL by two Icarus Verilog testbenches. benches/logic.py compiles each with `iverilog -g2012`, runs it with vvp and prints its figures for the rows logic_bench and logic_reset. The RTL needs no extra Icarus flags.

## Self-checking testbench

benches/logic_tb.sv keeps its own model of the logic. The model counts rising edges from reset release, drops the first decision of each 8-clock trial, keeps the trial bit on 4 or more ones out of the 7 votes, and expects cal to fall and cal_done to rise on the 40th edge. A quarter period after every rising edge, and just after every reset assertion and release, cal, cal_done, trimh, triml, up, dn and code are compared with the model, one check per output.

The stimulus is built as follows:

- There are 64 full searches. trimh is led to every code from 0 to 31 twice and triml to every code, always to a target that differs from that of trimh.
- Each trial draws its decisions from a set of patterns, rotated through the seven vote positions. A kept bit gets 7, 6, 5 or exactly 4 ones, and a dropped bit 0, 1, 2 or exactly 3. Two patterns in three put the settling decision against the majority.
- After each search, 16 clocks step through every ordered pair of qh and ql levels, the bubble included.
- Reset is asserted between clock edges at one of three offsets, and 7 searches are cut short by a reset after 1 to 39 clocks.

Each finished search is also compared with its target. At the end, every coverage bin counts as one more check and fails if it is empty. The bins are every code reached on both comparators, 4-of-7 and 3-of-7 votes on both, each tie behind a settling decision of the opposite level, both comparators high during a search, each qh and ql pair after the search, and a search cut by reset.

## Reset test

benches/logic_reset_tb.sv starts with the clock, rst_n, qh and ql unknown and asserts rst_n. While reset is held, the inputs are first unknown or floating and then toggle off the clock grid. rst_n is released with the inputs still toggling. The outputs are sampled every quarter period from the assertion onward, just after it, and at and just after the release. Reset is asserted twice more, once during conversion with both inputs going unknown at the same instant, and once inside the search. The figure is the number of distinct output bits (of 16) found at x or z in any sample.

## Results

We ran the bench through `signoff sim` at tt, and both rows were met:

| Figure | Value |
|---|---|
| checks | 28171 |
| failures | 0 |
| reset_samples | 640 |
| unknown_outputs | 0 |

The run takes about 1 s, of which the two simulations take under 0.1 s each.

To confirm that the bench can fail, we ran it on ten altered copies of the RTL in a scratch folder. These were a 3-of-7 threshold on either comparator, no settling decision (SETTLE of 0), the last vote dropped, no trial bit on trimh, the bubble taken as +1, the code bits swapped, feedback live during the search, a wrong first trial bit and cal_done never set. Each gave between 500 and 9332 failures. Four copies with a register left out of reset, or with a synchronous reset, gave 3 to 12 unknown outputs in the reset test.

With the planted fault tests/faults/logic_majority.patch applied by `patch -p1` to a copy of the project, the bench gave 3819 failures and no unknown outputs. The sign-off run's own fault check (fault_logic) gave the same 3819 failures.

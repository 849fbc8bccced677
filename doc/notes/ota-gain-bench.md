# OTA1 gain testbench

## Method

The ota_gain testbench runs OTA1 with its own switched-capacitor CMFB, clocked by clockgen from a 32 MHz source through 50 Ohm with 200 ps edges. Each output carries about 1 pF, which is Ci1 in series with Cs1 and Cd1 as in phase 2 of the first integrator. The input common mode is vcmi from the bias cell, and the deck parameter cm_offset moves it to model the summing-node shifts.

A servo made of B-sources drives the differential input through 100 Ohm from a proportional term and an integrator, so the clock-averaged output sits on each level of a staircase whatever the gain. The staircase holds at -0.51 V while the CMFB settles and then climbs in 10 mV steps to +0.51 V, one step per clock. Each level is read over the last clock period before the next step, and the figure is the lowest chord gain among the chords that overlap -0.5 V to +0.5 V. The steps past each end make the end chords reach -0.5 V and +0.5 V themselves.

The control script prints no figure when the run stops early, when an output misses its level by more than 1 mV, when the input does not rise between two levels, or when fewer than 100 chords fall inside the range. Each case prints a line that names it. A run takes about 55 s on one thread.

## Problems met

- A proportional servo alone (input = level - output) left the chord gains scattered by several dB. The input is then the small difference of two node voltages near 1 V, and every numerical error on the outputs lands on it. The integrating term holds the average error at zero, and the scatter fell to about 0.1 dB at tt.
- The integrator winds up on each step and needs several nanoseconds to recover. With a step every 1.25 clocks the chords repeated a four-step pattern of 0.5 dB at slow_hot, because each level was read at a different clock phase. Steps are now a whole number of clocks apart, so every level carries the same residue, and it cancels in the chords. With one clock per step the crossing read 57.35 dB against 57.21 dB with two (on an earlier cut of the OTA), at half the run time.
- Tolerances looser than reltol = 1e-4 (1e-3, trtol = 20, or a 3 ns maximum step) moved the chord gains by several dB, so the deck keeps reltol = 1e-4 and a 1 ns maximum step.
- The control node of the CMFB has no DC path, and from the operating point the output common mode took about 1.5 us to settle. The deck now runs a 1 ns transient to read vbn, restarts with the control node at vbn and the outputs at the first level, and settles in 0.5 us.

# vcmi came up late after power-up

The modulator bench released rst_n 0.5 us after a 0.5 us supply ramp. In the sign-off run of commit 8a109aa it read 0.442 % FS of mean error at slow_cold, against 0.073 % FS at tt, and the model stayed 0.400 % FS away, because the model starts from settled biases.

## Cause

A run of the whole modulator held in reset for 15 us after a 0.5 us ramp (benches/startup.sp with the old bias cell, tt and slow_cold) showed the sequence:

- vbn drives the gates of the four 500/5 um sinks of the two OTAs, and it was charged by 10 uA. It reached its level about 4.5 us after the ramp began.
- Until then MN9 could not pull qref down, so ybuf sat at vdd and the follower MN11 lifted vcmi to 1.02 V at tt and 0.82 V at slow_cold.
- Once vbn was up, MN11 was off and only MN12 (1.9 uA) pulled vcmi down, against about 15 pF of the 5 pF capacitor and the summing-node plates. vcmi fell at about 0.13 V/us and was within 10 mV of its level (0.355 V at tt, 0.176 V at slow_cold) only 9 to 10 us after the ramp began.

While vcmi is that high, OTA1's lvt input pair has little or no headroom at 1.62 V, so the loop cannot start cleanly. Nothing in the datasheet said how long rst_n had to stay low.

## Fix

The bias cell now brings vbn up with 80 uA (MP2 144/1 um, MN4 145.6/5 um, the same densities as before) and widens the vcmi follower and its sink 16 times (MN11 32/1 um, MN12 61.92/5 um), so vcmi is pulled down from its start-up peak at about 2 V/us. An operating point of the bias cell alone at tt gives 79 uA in MP2 and 33 uA in the follower, 19 times the 1.75 uA of the level shift MN10, against 1.9 uA before. MN11 thus runs at 1.2 times the density of MN10, and vcmi sits 2 mV lower there (0.353 V against 0.355 V). In reset at slow_cold it reads 0.178 V against 0.176 V. The cell draws 101 uA more at tt, 0.18 mW at 1.8 V.

| Attempt | vbn feed MP2 | Follower MN11 and sink MN12 | vcmi within 10 mV after a 20 ns ramp (worst corner) |
|---|---|---|---|
| old cell | 18/1 um (10 uA) | 2/1 um and 3.87/5 um (1.9 uA) | about 9.5 us (slow_cold, 0.5 us ramp) |
| 1 | 72/1 um (40 uA) | 16/1 um and 30.96/5 um | 2.0 us (slow_cold) |
| 2, kept | 144/1 um (79 uA) | 32/1 um and 61.92/5 um (33 uA) | 1.30 us (slow_cold) |

Each attempt ran the same deck at the four corners with `signoff sim signoff/baceld.toml startup`. The figures of the old cell and attempt 1 were read from the saved vcmi by eye, to about 0.1 us, before the bench had its post script. Attempt 2 is the bench's own figure, 1.11 us to 1.30 us at the four corners and 0.985 us at ff, 1.62 V, 85 C.

The datasheet asks for rst_n to stay low for 2 us after vdd and ibias reach their levels, and the modulator benches release it at that time after their 0.5 us ramp. The project row vcmi_startup holds the start-up time to those 2 us at every corner, from a 20 ns ramp, because a supply and bias that step up leave the most to the bias cell after the ramp.

With the new cell and the 2 us hold, `signoff sim signoff/baceld.toml modulator --corner tt,slow_cold` gave a mean error of 0.036 % FS at slow_cold (was 0.442 % FS) and 0.024 % FS at tt, with the model within 0.024 % FS of the transistors. The noise bench gave the same in-band figures as before to 0.01 uV (14.52 uV at slow_hot and 15.02 uV at ff, 1.62 V, 85 C), so the listed miss at that crossing did not move. The clean-clone sign-off run of commit b96d771 then gave a mean error of 0.048 % FS or less at every corner (0.036 % FS at slow_cold), model_agreement of 0.060 % FS or less and 2.72 mW at tt.

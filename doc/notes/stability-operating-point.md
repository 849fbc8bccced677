# Stability testbench built from the integrators

The stability testbench now builds both loops from the real circuit: the integrator networks with their own switches, the two OTAs, the DAC on the first summing nodes, the second integrator and the adder as loads, clockgen driven through 50 Ohm and the bias cell. It converts a zero input at DAC code 0 for 64 clocks after 16 clocks of reset, with ctrl started at vbn (24 clocks from the operating point were enough for the first OTA but not for the long-sink OTA, see ota-flicker.md). Each phase is then frozen by holding clk at a DC level, the differential loops are measured with Tian probes between each OTA and its network, and the CMFB loops with Blackman's formula at ctrl. Five problems came up on the way.

## The previous testbench measured integrators in reset

Its rst source was a PWL with no DC value, and ngspice takes the time-zero level of such a source for an operating point. rst was therefore high in every operating point and AC run, so every 100 Ohm reset switch was closed, with the summing nodes on vcmi, the outputs on vcm and ctrl on vbn. Its figures (70.4 deg at fast_cold, 85.1 deg at slow_hot) and its operating-point error of a few mV came from that state. The new rst source has a DC level of 0 and starts low.

## 1 TOhm loses to leakage

At tt with the default gmin, a ctrl held through 1 TOhm settled at 0.885 V against 0.714 V in the transient, and the outputs railed at 0.09 V. With gmin at 1e-15 the summing nodes still sat 16 mV and ctrl 3.5 mV low. Each hold is now driven by a servo that puts its node at the transient value. The servo reaches the hold through 1 kOhm into 1 F, so it acts in the operating point alone, and the AC runs and the transient see a plain 1 TOhm.

## ctrl has no level of its own in a frozen phase

The output common mode moves by about 1 V for each mV on ctrl. With ctrl held at its level at the freeze instant, the operating point put the output common mode at 0.43 V in phase 1 and 1.48 V in phase 2, against 0.895 V in the transient. With ctrl at its average over a clock it gave 0.95 V and 0.88 V. The output common mode integrates the step of ctrl between the phases (about 1 mV) and the charge that Cs2 and the adder draw each cycle, and a DC solution has neither.

The servo on ctrl therefore sets the output common mode to the transient's. ctrl then moves 0.1 mV to 1 mV from its transient level, and the testbench prints that move as `ctrl_shift_mv`. Note that `cm_op_error_mv` is small by construction now (under 0.03 mV), so it shows only that the servo converged.

## Operating points that fail or crawl

Tying the fold nodes with 1 mOhm for the dead loop changed the DC problem, and one operating point fell back to a transient one. Such a fallback runs the sources at their time-zero levels, clk low, which is phase 2 whatever phase was asked for. The ties are now 1 F capacitors, which ground the fold nodes in AC alone, and the fallback is switched off (`optran` with a zero step), so a failed operating point stops the run.

Dynamic gmin stepping with the default factor of 10 took about 40 s for each operating point at slow_cold before it gave up and true gmin stepping converged in 0.1 s. With a factor of 1000 it converges in under a second.

## Run time

The first transient used reltol = 1e-5, vntol = 1e-9, abstol = 1e-13 and a 0.1 ns step limit, and took 6.5 minutes for 80 clocks at tt. With a 1 ns step limit the default tolerances gave the same margins as reltol = 1e-4 with the tight absolute tolerances, within 0.01 deg, in a third of the time. 16 + 16 clocks gave the same margins as 32 + 48 within 0.2 deg at tt, and 16 + 24 the same as 32 + 32 within 0.1 deg at slow_cold. A run now takes 30 s to 60 s of one core.

## Results

The rows come from `signoff sim signoff/baceld.toml stability --corner CORNER`, the last with `--corner fast_cold --at vdd=1.62 --at temp=85`, on the schematic with the cells as netlisted at the time (the OTA with 1 um NMOS cascodes). Margins are in degrees, and the last column names the worst case of each row.

| Case | Int. 1, phase 2 | Int. 1, phase 1 | Int. 2, phase 2 | Int. 2, phase 1 | Lowest CMFB | Worst |
|---|---|---|---|---|---|---|
| tt | 88.9 | 78.1 | 68.7 | 73.6 | 87.2 | int. 2, phase 2 |
| slow_cold | 97.4 | 74.9 | 68.2 | 66.7 | 88.1 | int. 2, phase 1 |
| slow_hot | 94.7 | 79.9 | 70.5 | 74.8 | 88.3 | int. 2, phase 2 |
| fast_cold | 84.9 | 74.0 | 65.9 | 70.2 | 87.2 | int. 2, phase 2 |
| ff, 1.62 V, 85 C | 89.6 | 78.6 | 70.2 | 75.3 | 88.2 | int. 2, phase 2 |

The second integrator sets the figure everywhere. It uses the same OTA as the first but drives only 0.5 pF of Ci and its wiring, so its crossings sit at 180 MHz to 350 MHz, against 100 MHz to 145 MHz for the first integrator in phase 2. The OTA and bias changes made while this testbench was built, which lengthened the NMOS cascodes from 0.6 um to 0.8 um and then 1 um and widened the PMOS cascodes, cost it about 4 deg each time at fast_cold (73.6, 70.0 and 65.9 deg), so it now keeps only 0.9 deg above the 65 deg that we aim for.

A run with about 0.25 pF more on each output of the second integrator (an 11 um MIM square a side, added in a scratch copy of the testbench) gave 72.5 deg at fast_cold and 74.2 deg at slow_cold, with the first integrator in phase 1 then the worst case. A smaller tail current for OTA2 should do the same and save power, but it has not been run.

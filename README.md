# BACELD

BACELD is a second-order discrete-time delta-sigma modulator for the baseband of a GSM/EDGE-class receiver on SKY130 (sky130A, 1.8 V devices). It converts a 250 kHz band at a 32 MHz clock (OSR 64) with a three-level quantizer. Full scale (FS) is the 0.5 V differential peak reference.

The loop is a CIFF cascade of two delaying integrators with one full clock of excess delay in the feedback path. The decision v[n] reaches the DAC and the adder in cycle n+1, which gives the comparators, their latches and the calibration logic a whole cycle. The delay-free coefficients of a maximally flat NTF with an out-of-band gain of 2 (a1 = 1.2679, a2 = 0.5359) are mapped onto the delayed loop by matching terms in z^-1/(1 - z^-1), which gives kf = a1, b1 = a1 + a2 and b2 = a2. A direct kf branch at the adder compensates the delay, and the input is fed to the adder as well, so the STF stays near unity. The mapping follows "A 4th-Order Wideband Sigma Delta Modulator Using Linear System Theory Technique" (Ren et al.), Section 3.1.

At start-up the integrators are held in reset and the DAC is held at zero. The adder stops sampling and keeps the P and N left plates of every branch shorted, so the comparators see zero input in the same floating-input conditions in which they later convert. The logic then runs a successive-approximation search on both 5-bit capacitive trim codes and releases the loop 40 clocks after reset.

## Block diagram

```
              +-------------------+  x1'  +-------------------+  x2'
 vinp, vinn --+-> integrator1     |--+--->| integrator2       |----+
              |  (ota, bootsw,    |  |    | (ota, tgate,      |    |
              |   Cs1 1 pF, Ci1   |  |    |  Cs2 0.2 pF,      |    |
              |   2 pF)           |  |    |  Ci2 0.5 pF)      |    |
              |   ^ summing nodes |  |    +-------------------+    |
              |   |               |  |                             |
              |  dac (Cd1 1 pF,   |  |   +-------------------------v--+      +-------------+
              |   phase-1 latch)  |  +-->| adder: u, 3.608 x1',       |----->| quantizer   |--> qh, ql
              +---^---------------+  u ->| 2.680 x2', -1.268 v[n-1],  |  y   | 2 StrongARM |
                  |                      | -+0.5 FS threshold         |      | 5-bit trims |
                  |                      +---------------^------------+      +------^------+
                  |  up, dn (v[n-1])                     | up, dn                   | trimh, triml, cal
                  +--------------------------------------+----------- baceld_logic (clocked by p1)
 clk --> clockgen --> p1 p1d p2 p2d pc            ibias --> bias --> vbp vbpc vbn vbnc vcmi
```

| Block | File | Ports |
|---|---|---|
| Clock generator | cells/clockgen.sch | clk p1 p1d p2 p2d pc vdd vss |
| Bias | cells/bias.sch | ibias vbp vbpc vbn vbnc vcmi vdd vss |
| OTA | cells/ota.sch, drawn by layout/ota.tcl | inp inn outp outn vcm vbp vbpc vbn vbnc p1 p2 vdd vss |
| Bootstrapped switch | cells/bootsw.sch | in out en vdd vss |
| Transmission gate | cells/tgate.sch | a b en vdd vss |
| DAC | cells/dac.sch | up dn p1 p1d p2 p2d refp refn vcm vcmi outp outn vdd vss |
| Adder | cells/adder.sch | inp inn x1p x1n x2p x2n up dn refp refn vcm p1 p1d p2 p2d yhp yhn ylp yln cal vdd vss |
| Quantizer | cells/quantizer.sch, drawn by layout/quantizer.tcl | yhp yhn ylp yln pc trimh[4:0] triml[4:0] qh ql vdd vss |
| Integrators | spice/integrator1.sp, spice/integrator2.sp | switch network (integrator1_network, integrator2_network) and OTA, see the files |
| Modulator | spice/modulator.sp | vinp vinn clk rst_n refp refn vcm ibias vdd vss code1 code0 cal_done |
| Logic | rtl/baceld_logic.sv | clk (p1) rst_n qh ql up dn trimh[4:0] triml[4:0] cal cal_done code[1:0] |
| Co-simulation wrapper | rtl/baceld_logic_cosim.sv | in[3:0] = {ql, qh, rst_n, clk}, out[15:0] = {code, cal_done, cal, trimh, triml, dn, up} |

The output code is two's complement (01 for +1, 00 for 0, 11 for -1).

## Results

Every figure below comes from one run of `.ci/run` on a clean clone of main with an empty HOME (commit b96d771, 2026-12-23), held to six of the machine's eight cores while a second clean clone ran on the other two (see the ledger). It ran `signoff run` on all three configurations. signoff/quantizer.toml and signoff/ota.toml ended SIGNOFF PASS, and signoff/baceld.toml ended SIGNOFF OPEN, because its one failed row, ota1_noise_fast_hot, is listed in signoff/pending. The quantizer is simulated from its extracted layout (capacitance only) in every bench. The OTA is simulated from its extracted layout in signoff/ota.toml and from its schematic everywhere else, and every other block from its schematic. Worst means the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them. Margin is the distance to the limit.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| residual_offset, after trim | 3 mV | 1.90 mV | fast_cold sample 8 | 1.10 mV | extracted quantizer, calibration (32 samples in baceld.toml) |
| residual_offset, quantizer alone | 3 mV | 1.71 mV | tt sample 5 | 1.29 mV | extracted quantizer, signoff/quantizer.toml (8 tt samples, as its locked row names no corners) |
| raw_offset, before trim (printed only) | none | 5.73 mV | over 32 samples | | extracted quantizer, calibration |
| calibration_time | 128 clocks | 40 clocks | every run | 88 clocks | extracted quantizer, calibration |
| dc_mean_typical, bitstream mean error at +0.5 FS | 1 % FS | 0.0242 % FS | tt | 0.98 % FS | schematics and extracted quantizer, modulator |
| dc_mean, the same at every corner | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | modulator |
| dc_mean_negative, the same at -0.5 FS | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | modulator |
| power while converting, from vdd (the co-simulated logic draws none) | 6.5 mW | 2.72 mW | tt | 3.78 mW | modulator |
| summing_cm, integrator 1 summing nodes against vcmi | 25 mV | 6.09 mV | fast_cold | 18.9 mV | modulator |
| vcmi_startup, vcmi within 10 mV of its level after a 20 ns supply and ibias ramp, modulator held in reset | 2 us | 1.30 us | slow_cold | 0.70 us | schematic, startup |
| sndr, SNDR at -6 dBFS from the model, lowest of four noise seeds | at least 60 dB | 67.32 dB | slow_cold | 7.32 dB | model with block simulations at each corner, sndr |
| sndr_stretch | at least 64 dB | 67.32 dB | slow_cold | 3.32 dB | model, sndr |
| model_agreement, model mean against the transistors' | 0.5 % FS | 0.0604 % FS | fast_cold | 0.44 % FS | model and modulator |
| state_agreement, rms and peak of x1 and x2, model against transistors | 25 % | 21.53 % | fast_cold | 3.47 % | model and modulator |
| ota1_noise, OTA1's noise at the input, 100 Hz to 250 kHz (estimate) | 15 uV | 14.52 uV | slow_hot | 0.48 uV | schematic, noise |
| ota1_noise_fast_hot (ff, 1.62 V, 85 C) | 15 uV | 15.02 uV | crossing | missed by 0.02 uV, listed | schematic, noise |
| ota1_gain over +-0.5 V | at least 55 dB | 56.91 dB | slow_hot | 1.91 dB | schematic, ota_gain |
| ota1_gain, OTA alone | at least 55 dB | 55.63 dB | slow_hot | 0.63 dB | extracted OTA, signoff/ota.toml |
| ota1_gain_fast_hot (ff, 1.62 V, 85 C) | at least 55 dB | 56.75 dB | crossing | 1.75 dB | schematic, ota_gain |
| settling 14 ns into phase 2 | 1 % | 0.457 % | fast_cold | 0.54 % | schematic, settling |
| settling_fast_hot (ff, 1.62 V, 85 C) | 1 % | 0.370 % | crossing | 0.63 % | schematic, settling |
| stability, differential phase margin | at least 60 deg | 63.9 deg | fast_cold | 3.9 deg | schematic, stability |
| cm_stability, CMFB phase margin | at least 45 deg | 96.0 deg | slow_cold | 51.0 deg | schematic, stability |
| stability_operating_point | 10 mV | 0.026 mV | fast_cold | | schematic, stability |
| stability_control_hold, ctrl shift into the AC operating point | 2 mV | 1.81 mV | slow_hot | 0.19 mV | schematic, stability |
| insitu_codes, codes with a live input against the quantizer alone | 1 code | 1 code | tt sample 1 | 0 | extracted quantizer, insitu |
| trim_step, largest local step | 2 mV | 1.904 mV | tt sample 2 | 0.096 mV | extracted quantizer, calibration |
| trim_range, smaller reach from the balance point | at least 16 mV | 17.10 mV | slow_cold sample 3 | 1.10 mV | extracted quantizer, calibration |
| switch_settling, R C ln(4096) with 1 pF | 7 ns | 5.38 ns | slow_cold | 1.62 ns | schematic, switch_ron |
| clock non-overlap | 0.5 to 1.5 ns | 0.535 to 1.462 ns | fast_cold, slow_cold | 35 ps, 38 ps | schematic, clocks |
| DAC code changes inside phase 2 | 0 | 0 | every corner | | modulator |
| undecided comparator samples | 0 | 0 | every run | | modulator and calibration |
| co-simulation wrapper, mismatched bits | 0 | 0 | no corner | | logic, walking_one |
| logic_bench, failed checks of the self-checking testbench | 0 | 0 | RTL | | Icarus, logic |
| logic_reset, outputs unknown after reset | 0 | 0 | RTL | | Icarus, logic |
| flow_violations, router DRC, antennas, slew, capacitance, fanout | 0 | 0 | routed logic | | OpenROAD on sky130hd, flow |
| setup_slack, slow Liberty with max RC, fast with min RC, 5 % derate | at least 0 ns | 3.91 ns | reset bound at slow | 3.91 ns | routed logic, flow |
| hold_slack, the same | at least 0 ns | 0.224 ns | register to register at fast | 0.224 ns | routed logic, flow |
| quantizer_area (reported) | none | 1278.2 um2 | GDS bounding box | | layout |
| OTA area (reported by signoff/ota.toml) | none | 20630 um2 | | | layout |

The SNDR at each corner was 67.54 dB (tt), 67.32 dB (slow_cold), 67.93 dB (slow_hot) and 67.47 dB (fast_cold), each the lowest of seeds 1 to 4. The model took 193 uV to 254 uV a sample of white noise and 12.1 uV to 14.5 uV of OTA1's in-band noise, both estimates from .noise. The ideal loop gives 69.08 dB at the same tone, so the loop's own quantization still sets most of the figure.

Two figures sit close to their limits. trim_step keeps 0.1 mV, and ota1_noise 0.5 uV at slow_hot. state_agreement is set by the x1 peak at fast_cold, 131.8 mV on the transistors against 160.1 mV in the model, while the rms figures agree within 4 % at every corner. At +0.5 FS the loop sits on a limit cycle that the capacitor ratios pick, which makes the peaks fragile (doc/notes/model-reference.md). The phase margin (63.9 deg) and the OTA gain on the schematic (56.9 dB) are under the 65 deg and 57 dB that we aim for, because the long sinks that quiet OTA1 load its fold nodes (doc/notes/ota-flicker.md). The modulator benches release rst_n 2 us after their 0.5 us supply ramp, the hold that the datasheet asks for. Earlier runs released it after 0.5 us, before vcmi had come down from its start-up peak, and that start-up transient was the cause of their 0.44 % FS of mean error at slow_cold (doc/notes/vcmi-startup.md).

All five planted faults were caught in the same run: the narrow transmission-gate PMOS by switch_settling (32.2 ns), the OTA current sources drawn at half length by ota1_gain (17.6 dB at slow_hot), the majority off by one in the logic by logic_bench (3819 failures), the missing spine via of the quantizer by LVS, and the missing via under the OTA's CMFB capacitors by LVS. The comparator, adder and DAC benches in signoff/baceld.toml are design benches that no row uses, so `signoff run` reports them as not run. The crossings of the specification's ranges were run by `make crossings` on the circuit of this commit, just before the sign-off run (doc/crossings.md, schematics and extracted quantizer, nominal devices), with the startup bench added. Every row held there except OTA1's in-band noise at ff, 1.62 V and 85 C, 15.02 uV against 15 uV, which is the project row ota1_noise_fast_hot and stands in signoff/pending. The datasheet (doc/datasheet.md) has the model's curves, the transistor-level DC transfer and the area.

## Quantizer layout

The quantizer is drawn by a Magic script (layout/quantizer.tcl) from the kit's own devices. One comparator cell is placed twice, the low one mirrored about a shared n-well rail. Each input pair is laid out in common centroid (A B tail B A) with a dummy at each end. The trim array of dn lies right of the pair and the array of dp is its mirror image on the left. Each bit has as many nfet_01v8_lvt units (0.46 um by 0.15 um) on dn as on dp, driven by the bit on one side and its inverse on the other, so a code moves capacitance from one node to the other, the trim is linear, and it balances at code 15.5 (doc/notes/trim-units.md). Magic's layout run gives 1266.24 um2 for the cell (build/layout/magic.log, which doc/area.py reads). The quantizer_area row prints 1278.2 um2, because signoff takes the bounding box of the GDS, whose implant layers reach 0.125 um past the rails. The picture below is made from the built GDS by layout/picture.py.

![Quantizer layout](doc/quantizer_layout.png)

## OTA layout

The OTA is drawn by layout/ota.tcl in the same way (doc/notes/ota-layout.md). The input pair is in common centroid over two rows with a dummy at each end, in an n-well of its own at tail. The sinks, cascodes and sources are interdigitated by pair, either in two rows with the second one exchanged or in a b b a order, and the CMFB's switches and capacitors of the two output sides stand on either side of the phase inverters. Magic's layout run gives 20629.63 um2 (build/layout/ota.log, 20630 um2 in signoff's ota.area_um2), most of it the 500/5 um sinks that keep the flicker noise down (doc/notes/ota-flicker.md). signoff/ota.toml signs off the drawn OTA alone. The models configuration still simulates the OTA's schematic, because its common-mode stability row misses with the extracted OTA (see Sign-off).

![OTA layout](doc/ota_layout.png)

## Model

baceld/model.py is the delayed-loop CIFF modulator written as its difference equations, in volts. Each clock the adder copies compare the charge-weighted sum of u, x1, x2, the kf level of v[n-1] and the threshold with the comparators' trimmed trip points, and each integrator solves its charge balance with the OTA's measured static transfer, so finite and output-dependent gain becomes leakage and gain error. The model takes every parameter from block simulations that its own run makes at its corner (baceld/blocks.py), through the header and netlist that signoff gives a command bench:

| Parameter | Block simulation |
|---|---|
| k1, k2, DAC weight, b1, b2, kf, threshold | every loop capacitor found by its instance in the netlists and simulated alone in an AC deck |
| OTA static transfer (both OTAs, one cell at one bias) | benches/ota_gain.sp, 142 levels over +-0.71 V, past the +-0.5 V range where the gain collapses |
| settling left at the end of phase 2, beyond finite gain | benches/settling.sp, against the model's own static step |
| trimmed trip points of both comparators | benches/calibration.sp with residual_only, at the codes its own search found |
| adder attenuation, which refers the trip points to the adder's input | benches/adder.sp |
| input-referred white noise per sample | benches/noise.sp, .noise of integrator 1 frozen in each phase: phase 1 across Cs1 and Cd1, phase 2 as the charge across them above 250 kHz |
| OTA1's in-band noise, flicker included | benches/noise.sp, the phase-2 charge integrated from 100 Hz to 250 kHz |

Both noise figures are estimates: ngspice has no periodic noise analysis, so the frozen-phase totals stand for the sampled noise, and every printout says so. The white term is added at the input as seeded white noise, spread over the Nyquist band. OTA1's in-band term is added as seeded noise confined to 100 Hz to 250 kHz with the rms that .noise gives there, and is never divided by the oversampling ratio. Each integrator stops at the ends of the OTA's measured transfer, so overload follows the amplifier's own gain collapse.

The sndr bench runs the model on a 48.8 kHz tone at -6 dBFS (bin 25 of 16384, Hann window, 512 clocks dropped first) with noise seeds 1 to 4, and the row takes the lowest. It also prints the ideal loop's own figure at the same tone (69.08 dB) and a level sweep. The modulator bench runs the model at the same DC input as the transistors and prints model_error_pct and state_error_pct, the largest difference of the rms and peak of x1 and x2 read as the adder samples them. The dc_mean_negative row reads no model figure, so its run sets model = 0 and skips the block simulations. The model's tests compare it code for code with the difference equations written a second time in tests/test_model.py (doc/notes/model-reference.md).

## Set-up

The EDA tools (xschem, ngspice, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts, signoff) and the sky130A PDK under $PDK_ROOT are taken as installed on the machine. On a fresh machine two commands do everything:

```
make typical VIN=0.5     # main job: builds the netlists, the logic and both layouts, runs the whole modulator at tt
make check               # tests: Python packages, build, unit tests, then signoff run on all three configurations
```

`make check` installs the Python packages in requirements.txt with pip: numpy and scipy for the model and the spectrum, pytest for the unit tests, and matplotlib for the datasheet's plots. All four are served by PyPI here, so no package stands in for another. CI runs `.ci/run`, which calls `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make typical VIN=0.5` | whole modulator at tt and 1.8 V from a supply ramp, calibrated by the logic, prints the bitstream mean (VIN in FS) |
| `make corners` | the same bench at tt, slow_cold, slow_hot and fast_cold |
| `make cal-mc` | calibration bench on the extracted quantizer over its fixed-seed mismatch set (8 samples a corner), printing each comparator's offset before (raw) and after trim (residual), the trim step and range |
| `make layout` | draws the quantizer and the OTA in Magic, then `signoff run` on signoff/quantizer.toml and signoff/ota.toml (DRC, netgen LVS, extraction and each block's bench on its extracted layout), and prints both areas |
| `make layout-pictures` | the PNG pictures of both layouts from their GDS (layout/picture.py) |
| `make crossings` | each block's shortest bench once at the crossings, outside CI, written to doc/crossings.md |
| `make sndr CORNER=slow_hot` | the model's block simulations at one corner, then the model on a -6 dBFS coherent tone, printing SNDR from a 16384-point FFT and the parameters the model took |
| `make flow` | the logic through the OpenROAD flow on sky130hd, printing violations and the worst setup and hold slack at the slow and fast Liberty corners |
| `make transfer` | whole modulator at tt at seven DC inputs from -0.75 to +0.75 FS, with the model at each, outside CI |
| `make plots` | the datasheet's plots from the runs of `make signoff` and `make transfer` (doc/plots.py, which also takes the names of single plots) |
| `make test` | Python unit tests of the measurement, spectrum and model code |
| `make netlist`, `make cosim` | xschem netlists of the leaf cells, and the Verilator library of the logic for d_cosim |
| `make signoff` | `signoff run` on signoff/baceld.toml, and beside it on signoff/quantizer.toml and then signoff/ota.toml |

## Sign-off

The project needs the `signoff` command, installed on the machine. `signoff run` runs every bench at the corners of the limits file that a configuration includes (a copy of the locked limits), holds each figure to its row, and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending, which would also list any part of the specification not yet built. The list holds the CI ledger, OTA1's noise at the fast, hot, low-supply crossing, and the extracted OTA in the models configuration.

- signoff/baceld.toml (kind models) holds every row of the specification and the project's own rows. The leaf cells are listed there, the quantizer with its layout, so every bench simulates the extracted quantizer. The integrators and the modulator are included by the decks. The modulator and sndr benches are commands that write their decks from the same files, with the corner's header and netlist, and list every leaf cell in `cell`.
- signoff/quantizer.toml (kind analog) holds the drawn quantizer alone, with DRC, LVS, capacitance extraction and the residual offset on the extracted layout. It sets `residual_only`, so its calibration bench measures the trip point at the code found and no other.
- signoff/ota.toml (kind analog) holds the drawn OTA alone, with DRC, LVS, capacitance extraction and ota1_gain on the extracted OTA at the four corners. It simulates Magic's extraction with the parallel fingers merged into one transistor each and wiring capacitors under 0.1 fF dropped (layout/merge_fingers.py, which `make` runs after `signoff extract`), because the unmerged netlist took three times as long.
- The models configuration still simulates the OTA's schematic. With the merged extracted OTA in its benches, settling and the differential phase margin held, but cm_stability read 22.7 to 32.8 deg against 45, from a second unity crossing of OTA2's common-mode loop near 220 MHz that the schematic does not show (doc/notes/ota-layout.md). The item stands in signoff/pending, and the schematic carries no estimated wire loads inside the cell since the layout replaced them.

## CI ledger

Two clean clones of commit b96d771 ran `.ci/run` at the same time on this 8-core machine, one held to cores 2 to 7 by taskset and the other to cores 0 and 1, each with an empty HOME. The first took 35.5 minutes from start to the three verdicts and 198 core-minutes (the user and system time of the whole run, measured by /usr/bin/time). The per-bench minutes below are the wall time of each run summed, from the times of the files in its run folder. The three configurations run side by side and signoff starts more runs than the six cores, so they add up to more than the core time.

| Bench | Runs | Minutes | Each |
|---|---|---|---|
| calibration (baceld) | 32 (4 corners, 8 samples) | 74 | 2.3 |
| calibration (quantizer, residual only) | 8 (tt, 8 samples) | 19 | 2.4 |
| modulator, with the model's block simulations at +0.5 FS only | 8 (4 corners, +0.5 and -0.5 FS) | 66 | 8.3 |
| insitu | 8 (4 corners, 2 samples) | 20 | 2.5 |
| sndr, block simulations and the model with four seeds | 4 | 13 | 3.3 |
| ota_gain on the extracted OTA (ota) | 4 | 9.0 | 2.3 |
| ota_gain (baceld) | 5 (4 corners and the fast, hot crossing) | 6.3 | 1.3 |
| startup, whole modulator in reset for 3.3 us | 4 | 6.0 | 1.5 |
| stability | 4 | 3.3 | 0.8 |
| settling | 5 | 2.6 | 0.5 |
| flow | 1 | 1.3 | 1.3 |
| clocks, noise, switch_ron, logic, walking_one | 13 | 1.1 | under 0.2 |
| planted faults (baceld) | 3 | 2.3 | |
| DRC, LVS, extraction and the faults of both drawn blocks | | about 1 | |

The ledger is over the 150 core-minutes that we aim for. The calibration benches carry over 40 % of the run-minutes, and the whole-modulator runs most of the rest. The startup bench added 6 run-minutes, and the 2 us reset hold added 1.5 us to each modulator run. The model's block simulations run in the four +0.5 FS modulator runs and the four sndr runs only. The overrun is listed in signoff/pending.

The clone held to cores 0 and 1 was green as well (rc 0, SIGNOFF PASS for the two drawn blocks and SIGNOFF OPEN for the models configuration on its listed row, with the same figures as the first clone) in 104.5 minutes and 204 core-minutes. That is inside CI's 120 minutes by 15 minutes but over the 90 minutes that we aim for on 2 cores. For its first 35.5 minutes the other six cores ran the first clone, so neither run was alone on the machine for that time.

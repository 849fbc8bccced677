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
| OTA | cells/ota.sch | inp inn outp outn vcm vbp vbpc vbn vbnc p1 p2 vdd vss |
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

Every figure below comes from one run of `.ci/run` on a clean clone of main with an empty HOME (commit 34056b8, 2026-12-22), which ran `signoff run` on both configurations and ended SIGNOFF OPEN for signoff/baceld.toml and SIGNOFF PASS for signoff/quantizer.toml. The quantizer is simulated from its extracted layout (capacitance only) in every bench of both configurations; every other block is simulated from its schematic. Worst means the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them. Margin is the distance to the limit.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| residual_offset, after trim | 3 mV | 1.77 mV | tt sample 4 | 1.23 mV | extracted quantizer, calibration (32 samples in baceld.toml, and the 8 tt samples of quantizer.toml, whose locked row names no corners) |
| raw_offset, before trim (printed only) | none | 2.12 to 5.97 mV | 32 samples | | extracted quantizer, calibration |
| calibration_time | 128 clocks | 40 clocks | every run | 88 clocks | extracted quantizer, calibration |
| dc_mean_typical, bitstream mean error at +0.5 FS | 1 % FS | 0.0061 % FS | tt | 0.99 % FS | schematics and extracted quantizer, modulator |
| dc_mean, the same at every corner | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | modulator |
| dc_mean_negative, the same at -0.5 FS | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | modulator |
| power while converting, from vdd (the co-simulated logic draws none) | 6.5 mW | 2.55 mW | tt | 3.95 mW | modulator |
| summing_cm, integrator 1 summing nodes against vcmi | 25 mV | 10.8 mV | fast_cold | 14.2 mV | modulator |
| sndr, SNDR at -6 dBFS from the model | at least 60 dB | 67.74 dB | tt | 7.74 dB | model with block simulations at each corner, sndr |
| sndr_stretch | at least 64 dB | 67.74 dB | tt | 3.74 dB | model, sndr |
| model_agreement, model mean against the transistors' | 0.5 % FS | 0.0605 % FS | fast_cold | 0.44 % FS | model and modulator |
| ota1_gain over +-0.5 V | at least 55 dB | 58.09 dB | slow_hot | 3.09 dB | schematic, ota_gain |
| ota1_gain_fast_hot (ff, 1.62 V, 85 C) | at least 55 dB | 57.71 dB | crossing | 2.71 dB | schematic, ota_gain |
| settling 14 ns into phase 2 | 1 % | 0.44 % | fast_cold | 0.56 % | schematic, settling |
| settling_fast_hot (ff, 1.62 V, 85 C) | 1 % | 0.39 % | crossing | 0.61 % | schematic, settling |
| stability, differential phase margin | at least 60 deg | 72.5 deg | fast_cold | 12.5 deg | schematic, stability |
| cm_stability, CMFB phase margin | at least 45 deg | 89.1 deg | tt | 44.1 deg | schematic, stability |
| stability_operating_point | 10 mV | 0.023 mV | fast_cold | | schematic, stability |
| stability_control_hold, ctrl shift into the AC operating point | 2 mV | 0.96 mV | fast_cold | 1.04 mV | schematic, stability |
| insitu_codes, codes with a live input against the quantizer alone | 1 code | 1 code | tt sample 2 | 0 | extracted quantizer, insitu |
| trim_step, largest local step | 2 mV | 2.19 mV | fast_cold sample 5 | missed by 0.19 mV | extracted quantizer, calibration |
| trim_range, smaller reach from code 16 | at least 16 mV | 15.19 mV | slow_cold sample 8 | missed by 0.81 mV | extracted quantizer, calibration |
| switch_settling, R C ln(4096) with 1 pF | 7 ns | 5.38 ns | slow_cold | 1.62 ns | schematic, switch_ron |
| clock non-overlap | 0.5 to 1.5 ns | 0.535 to 1.462 ns | fast_cold, slow_cold | 35 ps, 38 ps | schematic, clocks |
| DAC code changes inside phase 2 | 0 | 0 | every corner | | modulator |
| undecided comparator samples | 0 | 0 | every run | | modulator and calibration |
| co-simulation wrapper, mismatched bits | 0 | 0 | no corner | | logic, walking_one |
| logic_bench, failed checks of the self-checking testbench | 0 | 0 of 28171 | RTL | | Icarus, logic |
| logic_reset, outputs unknown after reset | 0 | 0 | RTL | | Icarus, logic |
| flow_violations, router DRC, antennas, slew, capacitance, fanout | 0 | 0 | routed logic | | OpenROAD on sky130hd, flow |
| setup_slack, slow and fast Liberty, 5 % derate | at least 0 ns | 3.93 ns | reset bound at slow | 3.93 ns | routed logic, flow |
| hold_slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.226 ns | register to register at fast | 0.226 ns | routed logic, flow |
| quantizer_area (reported) | none | 1100.9 um2 | layout | | layout |

The two trim rows are the project's own and are open in signoff/pending: no trim unit width meets both (doc/notes/trim-width.md). The residual offset, which they protect, keeps more than 1.2 mV to its limit. The crossings of the specification's ranges were run outside CI by `make crossings` and are in doc/crossings.md (schematics and extracted quantizer, nominal devices). Every row held there except the two trim rows, at 15.99 mV of range at slow and cold and a 2.21 mV step at ff with high R and C.

All four planted faults were caught in the same run: the narrow transmission-gate PMOS by switch_settling (32.2 ns), the OTA current sources drawn at half length by ota1_gain (22.7 dB at slow_hot), the majority off by one in the logic by logic_bench (3819 failures), and the missing spine via of the quantizer by LVS. The comparator, adder and DAC benches in signoff/baceld.toml are design benches that no row uses, so `signoff run` reports them as not run. The datasheet (doc/datasheet.md) has the model's curves, the transistor-level DC transfer and the area.

`signoff run --release`, which allows nothing to stay open, was run on both configurations on the tree of commit 282fd90 (the same circuits, benches and model). signoff/quantizer.toml ended SIGNOFF PASS. signoff/baceld.toml ended SIGNOFF FAIL, and its only failed items were trim_step and trim_range, with the figures above, so those two rows are what still stands against a release.

## Quantizer layout

The quantizer is drawn by a Magic script (layout/quantizer.tcl) from the kit's own devices. One comparator cell is placed twice, the low one mirrored about a shared n-well rail. Each input pair is laid out in common centroid (A B tail B A) with a dummy at each end, and the trim units on dn lie right of the pair, mirrored by the dp-side dummies on the left. The trim units are 1.45 um wide, because the wiring on dp and dn halves the step seen on the schematic (see doc/notes/trim-width.md). The picture below is made from the built GDS by layout/picture.py.

![Quantizer layout](doc/quantizer_layout.png)

## Model

baceld/model.py is the delayed-loop CIFF modulator written as its difference equations, in volts. Each clock the adder copies compare the charge-weighted sum of u, x1, x2, the kf level of v[n-1] and the threshold with the comparators' trimmed trip points, and each integrator solves its charge balance with the OTA's measured static transfer, so finite and output-dependent gain becomes leakage and gain error. The model takes every parameter from block simulations that its own run makes at its corner (baceld/blocks.py), through the header and netlist that signoff gives a command bench:

| Parameter | Block simulation |
|---|---|
| k1, k2, DAC weight, b1, b2, kf, threshold | every loop capacitor found by its instance in the netlists and simulated alone in an AC deck |
| OTA static transfer (both OTAs, one cell at one bias) | benches/ota_gain.sp, 102 levels over +-0.51 V |
| settling left at the end of phase 2, beyond finite gain | benches/settling.sp, against the model's own static step |
| trimmed trip points of both comparators | benches/calibration.sp with residual_only, at the codes its own search found |
| adder attenuation, which refers the trip points to the adder's input | benches/adder.sp |
| input-referred thermal noise per sample | benches/noise.sp, .noise of integrator 1 frozen in each phase, integrated to 100 GHz |

The noise figure is an estimate: ngspice has no periodic noise analysis, so the frozen-phase totals stand for the sampled noise, and every printout says so. The noise is added as seeded white noise at the input, so a run repeats. The sndr bench runs the model on a 48.8 kHz tone at -6 dBFS (bin 25 of 16384, Hann window, 512 clocks dropped first) and on a level sweep, and the modulator bench runs it at the same DC input as the transistors for model_error_pct.

## Set-up

The EDA tools (xschem, ngspice, Verilator, Icarus Verilog, Magic, Netgen, KLayout, OpenROAD with OpenROAD-flow-scripts, signoff) and the sky130A PDK under $PDK_ROOT are taken as installed on the machine. On a fresh machine two commands do everything:

```
make typical VIN=0.5     # main job: builds the netlists, the logic and the quantizer layout, runs the whole modulator at tt
make check               # tests: Python packages, build, unit tests, then signoff run on both configurations
```

`make check` installs the Python packages in requirements.txt with pip: numpy and scipy for the model and the spectrum, pytest for the unit tests, and matplotlib for the datasheet's plots. All four are served by PyPI here, so no package stands in for another. CI runs `.ci/run`, which calls `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make typical VIN=0.5` | whole modulator at tt and 1.8 V from a supply ramp, calibrated by the logic, prints the bitstream mean (VIN in FS) |
| `make corners` | the same bench at tt, slow_cold, slow_hot and fast_cold |
| `make cal-mc` | calibration bench on the extracted quantizer over its fixed-seed mismatch set (8 samples a corner), printing each comparator's offset before (raw) and after trim (residual), the trim step and range |
| `make layout` | draws the quantizer in Magic, then `signoff run signoff/quantizer.toml` (DRC, netgen LVS, extraction and the calibration bench on the extracted layout) |
| `make crossings` | each block's shortest bench once at the crossings, outside CI, written to doc/crossings.md |
| `make sndr CORNER=slow_hot` | the model's block simulations at one corner, then the model on a -6 dBFS coherent tone, printing SNDR from a 16384-point FFT and the parameters the model took |
| `make flow` | the logic through the OpenROAD flow on sky130hd, printing violations and the worst setup and hold slack at the slow and fast Liberty corners |
| `make transfer` | whole modulator at tt at seven DC inputs from -0.75 to +0.75 FS, with the model at each, outside CI |
| `make plots` | the datasheet's plots from the runs of `make signoff` and `make transfer` (doc/plots.py) |
| `make test` | Python unit tests of the measurement, spectrum and model code |
| `make netlist`, `make cosim` | xschem netlists of the leaf cells, and the Verilator library of the logic for d_cosim |
| `make signoff` | `signoff run` on signoff/baceld.toml and signoff/quantizer.toml, side by side |

## Sign-off

The project needs the `signoff` command, installed on the machine. `signoff run` runs every bench at the corners of the limits file that a configuration includes (a copy of the locked limits), holds each figure to its row, and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending, which would also list any part of the specification not yet built. Every part is built now, and the list holds the two trim rows and the CI ledger.

- signoff/baceld.toml (kind models) holds every row of the specification and the project's own rows. The leaf cells are listed there, the quantizer with its layout, so every bench simulates the extracted quantizer. The integrators and the modulator are included by the decks. The modulator and sndr benches are commands that write their decks from the same files, with the corner's header and netlist, and list every leaf cell in `cell`.
- signoff/quantizer.toml (kind analog) holds the drawn quantizer alone, with DRC, LVS, capacitance extraction and the residual offset on the extracted layout. It sets `residual_only`, so its calibration bench measures the trip point at the code found and no other.

## CI ledger

From the same run on this machine (8 cores), which took 34.9 minutes from start to both verdicts and 242 core-minutes (the user and system time of the whole run, measured by /usr/bin/time). The per-bench minutes are the wall time of each run summed, from the times of the files in its run folder, with both configurations running side by side on the 8 cores, so they add up to more than the core time.

| Bench | Runs | Minutes | Each |
|---|---|---|---|
| calibration (baceld) | 32 (4 corners, 8 samples) | 99 | 3.1 |
| calibration (quantizer, residual only) | 8 (tt, 8 samples) | 32 | 4.0 |
| modulator, with the model's block simulations | 8 (4 corners, +0.5 and -0.5 FS) | 90 | 11.2 |
| insitu | 8 (4 corners, 2 samples) | 23 | 2.8 |
| sndr, block simulations and the model | 4 | 15 | 3.8 |
| ota_gain | 5 (4 corners and the fast, hot crossing) | 4.7 | 0.9 |
| settling | 5 | 3.4 | 0.7 |
| stability | 4 | 3.1 | 0.8 |
| flow | 1 | 1.8 | 1.8 |
| clocks | 4 | 0.7 | 0.2 |
| switch_ron, logic, walking_one | 4 | under 0.2 | under 0.1 |
| planted faults (baceld) | 3 | 1.9 | |
| DRC, LVS, extraction and the quantizer's fault | | under 1 | |

A second run of `.ci/run` on a clean clone of the same commit, held to 2 of the 8 cores by taskset, was green in 109.7 minutes and 215 core-minutes, inside the 120-minute CI limit by about 10 minutes. For its first 48 minutes the other six cores ran the release runs described under Results, so it was not alone on the machine. Both totals are over the 200 core-minutes that we aim for, and the 8-core run is over the 30 minutes aimed at. The model's block simulations (capacitors, OTA transfer, settling, calibration trip points, adder and noise) take about 3 core-minutes a run in the 12 runs of the modulator and sndr benches, about 38 core-minutes in all, and the calibration benches carry most of the rest. The overrun is listed in signoff/pending.

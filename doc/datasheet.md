# BACELD datasheet

BACELD is a second-order discrete-time delta-sigma modulator for SKY130 (sky130A, 1.8 V devices). It samples a differential input at 32 MHz and shapes the noise of a three-level quantizer out of a 250 kHz band (OSR 64). The loop is a CIFF cascade of two switched-capacitor integrators with one clock of excess delay in the feedback path and a kf branch at the passive adder that compensates it. Two StrongARM comparators with 5-bit capacitive trims make the quantizer, and a small synthesised block registers the decision, drives the DAC and trims both comparators at start-up. Full scale (FS) is the 0.5 V differential peak reference (refp - refn).

## Key figures

All figures on this page come from one run of `.ci/run` on a clean clone of main at commit b96d771 (2026-12-23), called the sign-off run below, unless a line names another run. The quantizer is simulated from its extracted layout (capacitance only) and every other block from its schematic. The OTA's layout is signed off on its own (signoff/ota.toml), and the whole-modulator benches still use its schematic.

| Figure | Value | Source |
|---|---|---|
| SNDR at -6 dBFS, 48.8 kHz tone | 67.3 dB worst (slow_cold), 67.9 dB best (slow_hot), each the lowest of four noise seeds | model with block parameters of each corner |
| In-band input-referred noise | 27 uV to 35 uV rms over the corners: sampled white noise of integrator 1's switches and OTA1 above the band (193 uV to 254 uV a sample, spread over the Nyquist band) with OTA1's own noise from 100 Hz to 250 kHz, flicker included (12.1 uV to 14.5 uV) | estimate from .noise of the first integrator frozen in each phase |
| DC bitstream mean error at +-0.5 FS | 0.048 % FS or less (slow_hot), 0.024 % FS at tt | schematics and extracted quantizer |
| Power while converting | 2.72 mW at tt and 1.8 V | schematics and extracted quantizer |
| Calibration | 40 clocks, residual offset 1.90 mV or less over 32 mismatch samples | extracted quantizer |
| Area | about 0.074 mm2, of which the two OTAs and the quantizer are drawn | see Area |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | 0.9 V +- 0.25 V a side at full scale | differential input, sampled by bootstrapped switches on Cs1 = 1 pF a side |
| clk | input | 0 to vdd, 50 % duty | 32 MHz clock, from which the two phases and their delayed copies are made inside |
| rst_n | input | 0 to vdd | low holds the loop in reset, and its release starts calibration. Hold it low for at least 2 us after vdd and ibias reach their levels |
| refp, refn | input | 1.15 V and 0.65 V | DAC and threshold references, 1 pF of DAC capacitance a side at the first integrator |
| vcm | input | 0.9 V | common mode of the input, references, OTA outputs and comparators |
| ibias | input | 20 uA into the pin | bias current, mirrored to every block |
| vdd, vss | supply | 1.62 V to 1.98 V | one supply for the analog blocks and the logic |
| code1, code0 | output | 0 to vdd | output code, two's complement: 01 is +1, 00 is 0, 11 is -1 |
| cal_done | output | 0 to vdd | high once the trim search has ended and the loop converts |

## Timing

| Item | Value |
|---|---|
| Clock | 32 MHz (T = 31.25 ns), phases of about 14.6 ns |
| Non-overlap of p1 and p2 | 0.535 ns to 1.462 ns over the corners (clocks bench, sign-off run) |
| Decision | comparator clock about 2.5 ns into phase 2, SR latches holding v[n] by 22.6 ns after the p1 edge (the plan's timing, which the logic's constraints take) |
| Output code | registered on the rise of p1 in cycle n+1, which also loads the DAC's phase-1 latch |
| Calibration | 40 clocks from the release of rst_n to cal_done (sign-off run) |
| Settling before a valid mean | the benches drop 32 clocks after cal_done |

The code of cycle n+1 carries the decision of cycle n. cal_done rises on the 40th rising edge of p1 after reset is released.

## Operation

At power-up rst_n must stay low for at least 2 us after vdd and ibias reach their levels, because vcmi rises above its level while the bias cell starts and comes within 10 mV of it only 1.30 us later at worst (vcmi_startup, slow_cold), and until then OTA1's input pair has no headroom. While rst_n is low the integrators are held in reset, the DAC is held at zero and the adder stops sampling. After release the comparator inputs are shorted to vcm through the adder's own floating left plates and both 5-bit trims are found by successive approximation, in parallel, from offset-binary 16. Each trial waits one clock and takes a majority of seven decisions. When cal_done rises, cal falls and the loop starts from reset. A live input during calibration does not reach the comparators.

## Specification

Worst is the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them. The rows down to quantizer_area are the specification's, and those from dc_mean_negative on are the project's own. Schematic means that the quantizer is the extracted layout and every other block its schematic.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| sndr, SNDR at -6 dBFS, lowest of four seeds | at least 60 dB | 67.32 dB | slow_cold | 7.32 dB | model |
| sndr_stretch | at least 64 dB (stretch) | 67.32 dB | slow_cold | 3.32 dB | model |
| model_agreement, model mean against the transistors' | 0.5 % FS | 0.0604 % FS | fast_cold | 0.44 % FS | model and schematic |
| dc_mean_typical, mean error at +0.5 FS | 1 % FS | 0.0242 % FS | tt | 0.98 % FS | schematic |
| dc_mean | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | schematic |
| power | 6.5 mW | 2.72 mW | tt | 3.78 mW | schematic |
| residual_offset, after trim | 3 mV | 1.90 mV | fast_cold sample 8 | 1.10 mV | extracted quantizer |
| raw_offset, before trim (printed only) | none | 5.73 mV | over 32 samples | | extracted quantizer |
| calibration_time | 128 clocks | 40 clocks | every run | 88 clocks | extracted quantizer |
| ota1_gain over +-0.5 V | at least 55 dB | 56.91 dB | slow_hot | 1.91 dB | schematic |
| ota1_gain, OTA alone | at least 55 dB | 55.63 dB | slow_hot | 0.63 dB | extracted OTA |
| settling, 14 ns into phase 2 | 1 % | 0.457 % | fast_cold | 0.54 % | schematic |
| stability, differential phase margin | at least 60 deg | 63.9 deg | fast_cold | 3.9 deg | schematic |
| cm_stability, CMFB phase margin | at least 45 deg | 96.0 deg | slow_cold | 51.0 deg | schematic |
| logic_bench, failed checks | 0 | 0 | RTL | | Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | | Icarus |
| flow_violations | 0 | 0 | routed logic | | OpenROAD on sky130hd |
| setup_slack, slow Liberty with max RC, 5 % derate | at least 0 ns | 3.91 ns | reset bound at slow | 3.91 ns | routed logic, OpenRCX parasitics |
| hold_slack, fast Liberty with min RC, 5 % derate | at least 0 ns | 0.224 ns | register to register at fast | 0.224 ns | routed logic, OpenRCX parasitics |
| quantizer_area (reported) | none | 1278.2 um2 | GDS bounding box | | layout |
| dc_mean_negative, mean error at -0.5 FS | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | schematic |
| summing_cm, summing nodes against vcmi | 25 mV | 6.09 mV | fast_cold | 18.9 mV | schematic |
| vcmi_startup, vcmi within 10 mV after a 20 ns supply and ibias ramp, in reset | 2 us | 1.30 us | slow_cold | 0.70 us | schematic |
| state_agreement, rms and peak of x1 and x2 | 25 % | 21.53 % | fast_cold | 3.47 % | model and schematic |
| ota1_noise, OTA1's in-band noise at the input | 15 uV | 14.52 uV | slow_hot | 0.48 uV | schematic, estimate from .noise |
| dac_code_in_phase2 | 0 | 0 | every corner | | schematic |
| undecided_modulator and undecided_calibration | 0 | 0 | every run | | schematic, extracted quantizer |
| insitu_codes, codes with a live input | 1 code | 1 code | tt sample 1 | 0 | extracted quantizer |
| trim_step, largest local step | 2 mV | 1.904 mV | tt sample 2 | 0.096 mV | extracted quantizer |
| trim_range from the balance point | at least 16 mV | 17.10 mV | slow_cold sample 3 | 1.10 mV | extracted quantizer |
| switch_settling, R C ln(4096) | 7 ns | 5.38 ns | slow_cold | 1.62 ns | schematic |
| clock non-overlap | 0.5 ns to 1.5 ns | 0.535 ns to 1.462 ns | fast_cold, slow_cold | 35 ps, 38 ps | schematic |
| stability_operating_point | 10 mV | 0.026 mV | fast_cold | | schematic |
| stability_control_hold | 2 mV | 1.81 mV | slow_hot | 0.19 mV | schematic |
| cosim_binding, mismatched bits | 0 | 0 | no corner | | co-simulated logic |
| ota1_gain_fast_hot (ff, 1.62 V, 85 C) | at least 55 dB | 56.75 dB | crossing | 1.75 dB | schematic |
| settling_fast_hot (ff, 1.62 V, 85 C) | 1 % | 0.370 % | crossing | 0.63 % | schematic |

Both trim rows are met with the complementary low-Vt trim arrays (doc/notes/trim-units.md), the step with 0.1 mV to spare. The loop shapes comparator offsets: in a scratch run of baceld/model.py with the plan's ratios and 300 uV of noise a sample, trip points moved by 3 mV either way changed SNDR at -6 dBFS by 0.6 dB or less, about the spread between noise seeds.

## Curves

Each plot is made by doc/plots.py (`make plots`) from the run it names.

The model's output spectrum at -6 dBFS at the worst corner of the sign-off run (slow_cold, seed 1; the title gives that corner's row figure, the lowest of four seeds). The noise rises at 40 dB a decade above the 250 kHz band edge (dashed).

![Model spectrum](sndr_spectrum.png)

SNDR against input level from the model, in the sign-off run's sndr bench at each corner. Below about -30 dBFS the curve flattens, because the three-level loop settles into idle patterns whose tones fall in band. The ideal loop, with the plan's capacitor ratios, ideal amplifiers and no noise, gave 24.2 dB at -40 dBFS in a scratch run of baceld/model.py, so the shape comes from the loop and not from the blocks.

![SNDR against level](sndr_levels.png)

DC transfer on transistors at tt, from `make transfer` on the tree of commit 34056b8 (schematics and extracted quantizer), with the model's mean at each input. That tree had the earlier OTA and trim array, and the sweep was not run again on the present circuit. The transistors stay within 0.02 % FS of the input from -0.75 FS to +0.75 FS and the model within 0.061 % FS of the transistors.

![DC transfer](dc_transfer.png)

Comparator offsets before and after trim over the mismatch set of the sign-off run (8 samples at each corner, two comparators each, extracted quantizer).

![Offsets](offsets.png)

The quantizer layout, drawn by layout/quantizer.tcl and pictured by layout/picture.py.

![Quantizer layout](quantizer_layout.png)

The OTA layout, drawn by layout/ota.tcl and pictured by layout/picture.py.

![OTA layout](ota_layout.png)

## Area

The drawn blocks' areas are read from their layout runs: the quantizer 1266.24 um2 (1278.2 um2 as signoff's bounding box, which takes in the implants past the rails) and the OTA 20629.63 um2, used twice. The routed logic fills a die of 80 um by 80 um (6400 um2) in the OpenROAD flow. The rest is an estimate by doc/area.py from the netlists of commit b96d771, which takes four times the gate area of each transistor and a 2 um border round each MIM plate. No layout of these blocks exists.

| Block | Transistors (um2, estimate) | MIM (um2, estimate) |
|---|---|---|
| integrator1 without its OTA (switches, Cs1, Ci1) | 472 | 4686 |
| integrator2 without its OTA | 419 | 1607 |
| dac | 624 | 1374 |
| adder | 243 | 2297 |
| bias | 6032 | 7540 |
| clockgen | 92 | 0 |
| modulator without the OTAs, the quantizer and the logic | 7883 | 17504 |

With the two OTAs, the quantizer and the logic this comes to about 0.074 mm2, before any wiring between the blocks. The OTAs take about 0.041 mm2 of it, most of it the 500/5 um current sinks that keep OTA1's flicker noise down, so the plan's 0.05 mm2 is exceeded.

## Model and its limits

The SNDR rows come from the behavioural model (baceld/model.py), which takes its parameters from block simulations at each corner in the same run. It contains the capacitor ratios of the netlists, the OTA's static transfer out to where its gain collapses, incomplete settling of the first integrator, the trimmed trip points of both comparators, and two noise terms at the input: the sampled white noise of the first integrator's switches and OTA1 above the band, spread over the Nyquist band, and OTA1's noise from 100 Hz to 250 kHz, flicker included, added in band as it is. Both are estimates from .noise of the first integrator frozen in each phase, because ngspice has no periodic noise analysis. The SNDR row takes the lowest of four noise seeds. The model leaves out the second integrator's settling and noise, clock jitter, reference noise and any nonlinearity of the switches, so its SNDR is an upper bound on those counts. The modulator bench compares the model's bitstream mean (model_agreement) and the rms and peak of both integrator states (state_agreement) with the transistors' at the same input and corner.

## Open items

- OTA1's in-band noise is 15.02 uV at ff, 1.62 V and 85 C against its 15 uV row, in the sign-off run and in the crossing run (doc/crossings.md).
- The whole-modulator benches simulate the OTA's schematic, because cm_stability misses with the extracted OTA (doc/notes/ota-layout.md).
- The CI run takes about 200 core-minutes, above the 150 aimed at, and 104.5 minutes held to 2 cores, above the 90 aimed at (README, CI ledger).

# BACELD datasheet

BACELD is a second-order discrete-time delta-sigma modulator for SKY130 (sky130A, 1.8 V devices). It samples a differential input at 32 MHz and shapes the noise of a three-level quantizer out of a 250 kHz band (OSR 64). The loop is a CIFF cascade of two switched-capacitor integrators with one clock of excess delay in the feedback path and a kf branch at the passive adder that compensates it. Two StrongARM comparators with 5-bit capacitive trims make the quantizer, and a small synthesised block registers the decision, drives the DAC and trims both comparators at start-up. Full scale (FS) is the 0.5 V differential peak reference (refp - refn).

## Key figures

All figures on this page come from one run of `.ci/run` on a clean clone of main at commit 34056b8 (2026-12-22), called the sign-off run below, unless a line names another run. The quantizer is simulated from its extracted layout (capacitance only) and every other block from its schematic.

| Figure | Value | Source |
|---|---|---|
| SNDR at -6 dBFS, 48.8 kHz tone | 67.7 dB worst (tt), 68.5 dB best (slow_cold) | model with block parameters of each corner |
| In-band input-referred thermal noise | 29 uV to 39 uV rms over the corners (230 uV to 310 uV a sample) | estimate from .noise of the first integrator |
| DC bitstream mean error at +-0.5 FS | 0.048 % FS or less | schematics and extracted quantizer |
| Power while converting | 2.55 mW at tt and 1.8 V, 2.84 mW at fast_cold and 1.98 V | schematics and extracted quantizer |
| Calibration | 40 clocks, residual offset 1.77 mV or less over 32 mismatch samples | extracted quantizer |
| Area | about 0.047 mm2 (estimate) | see Area |

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vinp, vinn | input | 0.9 V +- 0.25 V a side at full scale | differential input, sampled by bootstrapped switches on Cs1 = 1 pF a side |
| clk | input | 0 to vdd, 50 % duty | 32 MHz clock, from which the two phases and their delayed copies are made inside |
| rst_n | input | 0 to vdd | low holds the loop in reset; its release starts calibration |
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

While rst_n is low the integrators are held in reset, the DAC is held at zero and the adder stops sampling. After release the comparator inputs are shorted to vcm through the adder's own floating left plates and both 5-bit trims are found by successive approximation, in parallel, from offset-binary 16. Each trial waits one clock and takes a majority of seven decisions. When cal_done rises, cal falls and the loop starts from reset. A live input during calibration does not reach the comparators.

## Specification

Worst is the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them. The rows down to quantizer_area are the specification's, and those from dc_mean_negative on are the project's own. Schematic means that the quantizer is the extracted layout and every other block its schematic.

| Row | Limit | Worst | Where | Margin | Source |
|---|---|---|---|---|---|
| sndr, SNDR at -6 dBFS | at least 60 dB | 67.74 dB | tt | 7.74 dB | model |
| sndr_stretch | at least 64 dB (stretch) | 67.74 dB | tt | 3.74 dB | model |
| model_agreement, model mean against the transistors' | 0.5 % FS | 0.0605 % FS | fast_cold | 0.44 % FS | model and schematic |
| dc_mean_typical, mean error at +0.5 FS | 1 % FS | 0.0061 % FS | tt | 0.99 % FS | schematic |
| dc_mean | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | schematic |
| power | 6.5 mW | 2.55 mW | tt | 3.95 mW | schematic |
| residual_offset, after trim | 3 mV | 1.77 mV | tt sample 4 | 1.23 mV | extracted quantizer |
| raw_offset, before trim (printed only) | none | 5.97 mV | over 32 samples | | extracted quantizer |
| calibration_time | 128 clocks | 40 clocks | every run | 88 clocks | extracted quantizer |
| ota1_gain over +-0.5 V | at least 55 dB | 58.09 dB | slow_hot | 3.09 dB | schematic |
| settling, 14 ns into phase 2 | 1 % | 0.44 % | fast_cold | 0.56 % | schematic |
| stability, differential phase margin | at least 60 deg | 72.5 deg | fast_cold | 12.5 deg | schematic |
| cm_stability, CMFB phase margin | at least 45 deg | 89.1 deg | tt | 44.1 deg | schematic |
| logic_bench, failed checks | 0 | 0 of 28171 | RTL | | Icarus |
| logic_reset, unknown outputs after reset | 0 | 0 | RTL | | Icarus |
| flow_violations | 0 | 0 | routed logic | | OpenROAD on sky130hd |
| setup_slack, slow and fast Liberty, 5 % derate | at least 0 ns | 3.93 ns | reset bound at slow | 3.93 ns | routed logic, OpenRCX parasitics |
| hold_slack, slow and fast Liberty, 5 % derate | at least 0 ns | 0.226 ns | register to register at fast | 0.226 ns | routed logic, OpenRCX parasitics |
| quantizer_area (reported) | none | 1100.9 um2 | layout | | layout |
| dc_mean_negative, mean error at -0.5 FS | 1 % FS | 0.0484 % FS | slow_hot | 0.95 % FS | schematic |
| summing_cm, summing nodes against vcmi | 25 mV | 10.8 mV | fast_cold | 14.2 mV | schematic |
| dac_code_in_phase2 | 0 | 0 | every corner | | schematic |
| undecided_modulator and undecided_calibration | 0 | 0 | every run | | schematic, extracted quantizer |
| insitu_codes, codes with a live input | 1 code | 1 code | tt sample 2 | 0 | extracted quantizer |
| trim_step, largest local step | 2 mV | 2.19 mV | fast_cold sample 5 | missed by 0.19 mV | extracted quantizer |
| trim_range from code 16 | at least 16 mV | 15.19 mV | slow_cold sample 8 | missed by 0.81 mV | extracted quantizer |
| switch_settling, R C ln(4096) | 7 ns | 5.38 ns | slow_cold | 1.62 ns | schematic |
| clock non-overlap | 0.5 ns to 1.5 ns | 0.535 ns to 1.462 ns | fast_cold, slow_cold | 35 ps, 38 ps | schematic |
| stability_operating_point | 10 mV | 0.023 mV | fast_cold | | schematic |
| stability_control_hold | 2 mV | 0.96 mV | fast_cold | 1.04 mV | schematic |
| cosim_binding, mismatched bits | 0 | 0 | no corner | | co-simulated logic |
| ota1_gain_fast_hot (ff, 1.62 V, 85 C) | at least 55 dB | 57.71 dB | crossing | 2.71 dB | schematic |
| settling_fast_hot (ff, 1.62 V, 85 C) | 1 % | 0.39 % | crossing | 0.61 % | schematic |

The two trim rows are open. No trim unit width meets both, because wider units stop adding range while the step keeps growing (doc/notes/trim-width.md). The residual offset that they protect keeps 1.23 mV to its limit. The loop shapes comparator offsets: in a scratch run of baceld/model.py with the plan's ratios and 300 uV of noise a sample, trip points moved by 3 mV either way changed SNDR at -6 dBFS by 0.6 dB or less, about the spread between noise seeds.

The model's agreement at -0.5 FS is printed by the same runs but judged by no row: 0.0303, 0.0003, 0.0056 and 0.0484 % FS at tt, slow_cold, slow_hot and fast_cold.

## Curves

Each plot is made by doc/plots.py (`make plots`) from the run it names.

The model's output spectrum at -6 dBFS at the worst corner of the sign-off run (tt). The noise rises at 40 dB a decade above the 250 kHz band edge (dashed).

![Model spectrum](sndr_spectrum.png)

SNDR against input level from the model, in the sign-off run's sndr bench at each corner. Below about -30 dBFS the curve flattens, because the three-level loop settles into idle patterns whose tones fall in band. The ideal loop, with the plan's capacitor ratios, ideal amplifiers and no noise, gave 24.2 dB at -40 dBFS in a scratch run of baceld/model.py, so the shape comes from the loop and not from the blocks.

![SNDR against level](sndr_levels.png)

DC transfer on transistors at tt, from `make transfer` on the tree of commit 34056b8 (schematics and extracted quantizer), with the model's mean at each input. The transistors stay within 0.02 % FS of the input from -0.75 FS to +0.75 FS and the model within 0.061 % FS of the transistors.

![DC transfer](dc_transfer.png)

Comparator offsets before and after trim over the mismatch set of the sign-off run (8 samples at each corner, two comparators each, extracted quantizer).

![Offsets](offsets.png)

The quantizer layout, drawn by layout/quantizer.tcl and pictured by layout/picture.py.

![Quantizer layout](quantizer_layout.png)

## Area

The quantizer's area is read from its layout (1100.9 um2, bounding box). The routed logic fills a die of 80 um by 80 um (6400 um2) in the OpenROAD flow. The rest is an estimate by doc/area.py from the netlists of commit 34056b8, which takes four times the gate area of each transistor and a 2 um border round each MIM plate. No layout of these blocks exists.

| Block | Transistors (um2, estimate) | MIM (um2, estimate) |
|---|---|---|
| integrator1 (OTA, switches, Cs1, Ci1) | 9823 | 5026 |
| integrator2 | 9770 | 1947 |
| dac | 624 | 1374 |
| adder | 243 | 2297 |
| bias | 707 | 7540 |
| clockgen | 92 | 0 |
| modulator without the quantizer and the logic | 21259 | 18184 |

With the quantizer and the logic this comes to about 0.047 mm2, before any wiring between the blocks.

## Model and its limits

The SNDR rows come from the behavioural model (baceld/model.py), which takes its parameters from block simulations at each corner in the same run. It contains the capacitor ratios of the netlists, the OTA's static transfer, incomplete settling of the first integrator, the trimmed trip points of both comparators and an input-referred thermal noise. The noise is an estimate from .noise of the first integrator frozen in each phase, because ngspice has no periodic noise analysis. The model leaves out the second integrator's settling, clock jitter, flicker noise at the modulator input, reference noise and any nonlinearity of the switches, so its SNDR is an upper bound on those counts. The modulator bench compares the model's bitstream mean with the transistors' at the same input and corner (model_agreement).

## Open items

- trim_step and trim_range, as above.
- The CI run takes 242 core-minutes and 35 minutes on 8 cores (215 core-minutes and 110 minutes held to 2 cores), above the 200 core-minutes and 30 minutes aimed at. The model's block simulations in the 12 runs of the modulator and sndr benches add about 38 core-minutes.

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

Every figure below comes from one run of `.ci/run` on a clean clone of main with an empty HOME (commit 6061fb4, 2026-12-22), which ran `signoff run` on both configurations and ended SIGNOFF OPEN for signoff/baceld.toml and SIGNOFF PASS for signoff/quantizer.toml. The quantizer is simulated from its extracted layout (capacitance only) in every bench of both configurations; every other block is simulated from its schematic. Worst means the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them. Margin is the distance to the limit.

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
| quantizer_area (reported) | none | 1100.9 um2 | layout | | layout |

The two trim rows are the project's own and are open in signoff/pending: no trim unit width meets both (doc/notes/trim-width.md). The residual offset, which they protect, keeps more than 1.2 mV to its limit. The crossings of the specification's ranges were run outside CI by `make crossings` and are in doc/crossings.md (schematics and extracted quantizer, nominal devices). Every row held there except the two trim rows, at 15.99 mV of range at slow and cold and a 2.21 mV step at ff with high R and C.

Not measured yet, and listed in signoff/pending: model_agreement and sndr (the Python model is not built), the logic bench and Icarus reset test, the OpenROAD flow rows, the two planted faults that come with the model and the logic, and the datasheet. The comparator, adder and DAC benches in signoff/baceld.toml are design benches that no row uses, so `signoff run` reports them as not run.

## Quantizer layout

The quantizer is drawn by a Magic script (layout/quantizer.tcl) from the kit's own devices. One comparator cell is placed twice, the low one mirrored about a shared n-well rail. Each input pair is laid out in common centroid (A B tail B A) with a dummy at each end, and the trim units on dn lie right of the pair, mirrored by the dp-side dummies on the left. The trim units are 1.45 um wide, because the wiring on dp and dn halves the step seen on the schematic (see doc/notes/trim-width.md). The picture below is made from the built GDS by layout/picture.py.

![Quantizer layout](doc/quantizer_layout.png)

## Set-up

The EDA tools (xschem, ngspice, Verilator, Magic, Netgen, KLayout, signoff) and the sky130A PDK under $PDK_ROOT are taken as installed on the machine. On a fresh machine two commands do everything:

```
make typical VIN=0.5     # main job: builds the netlists, the logic and the quantizer layout, runs the whole modulator at tt
make check               # tests: Python packages, build, unit tests, then signoff run on both configurations
```

`make check` installs the Python packages in requirements.txt with pip. CI runs `.ci/run`, which calls `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make typical VIN=0.5` | whole modulator at tt and 1.8 V from a supply ramp, calibrated by the logic, prints the bitstream mean (VIN in FS) |
| `make corners` | the same bench at tt, slow_cold, slow_hot and fast_cold |
| `make cal-mc` | calibration bench on the extracted quantizer over its fixed-seed mismatch set (8 samples a corner), printing each comparator's offset before (raw) and after trim (residual), the trim step and range |
| `make layout` | draws the quantizer in Magic, then `signoff run signoff/quantizer.toml` (DRC, netgen LVS, extraction and the calibration bench on the extracted layout) |
| `make crossings` | each block's shortest bench once at the crossings, outside CI, written to doc/crossings.md |
| `make test` | Python unit tests of the measurement module |
| `make netlist`, `make cosim` | xschem netlists of the leaf cells, and the Verilator library of the logic for d_cosim |
| `make signoff` | `signoff run` on signoff/baceld.toml and signoff/quantizer.toml, side by side |

## Sign-off

The project needs the `signoff` command, installed on the machine. `signoff run` runs every bench at the corners of the limits file that a configuration includes (a copy of the locked limits), holds each figure to its row, and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending, which also lists the parts of the specification that are not built yet.

- signoff/baceld.toml (kind models) holds every row of the specification and the project's own rows. The leaf cells are listed there, the quantizer with its layout, so every bench simulates the extracted quantizer. The integrators and the modulator are included by the decks.
- signoff/quantizer.toml (kind analog) holds the drawn quantizer alone, with DRC, LVS, capacitance extraction and the residual offset on the extracted layout. It sets `residual_only`, so its calibration bench measures the trip point at the code found and no other.

## CI ledger

From the same run on this machine (8 cores), which took 28.3 minutes from start to both verdicts and 208 core-minutes (the user time of the whole run). The per-bench minutes are the wall time of each run summed, with the two configurations running side by side on the 8 cores, so they add up to more than the core time.

| Bench | Runs | Minutes | Each |
|---|---|---|---|
| calibration (baceld) | 32 (4 corners, 8 samples) | 109 | 3.4 |
| calibration (quantizer, residual only) | 8 (tt, 8 samples) | 32 | 4.0 |
| modulator | 8 (4 corners, +0.5 and -0.5 FS) | 62 | 7.8 |
| insitu | 8 (4 corners, 2 samples) | 21 | 2.6 |
| settling | 5 (4 corners and the fast, hot crossing) | 13 | 2.6 |
| ota_gain | 5 | 5.1 | 1.0 |
| stability | 4 | 3.2 | 0.8 |
| clocks | 4 | 0.8 | 0.2 |
| switch_ron | 2 | 0.1 | under 0.1 |
| walking_one | 1 | under 0.1 | under 0.1 |
| DRC, LVS, extraction and the two planted faults | | under 1 | |

The total of 208 core-minutes is above the 200 we aim for, so that a 2-core machine stays well inside the 120-minute CI limit. On 2 cores the same work would need about 104 minutes (an estimate from these figures, not a run). The calibration benches carry most of it, because each of their cycles simulates the extracted quantizer's 182 devices with clockgen and the logic.

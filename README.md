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

Every figure below comes from one `signoff run signoff/baceld.toml` (the CI command, run on a clean clone on 2026-12-22) and is taken on the schematics: no block is drawn yet, so nothing is extracted. Worst means the worst over tt, slow_cold, slow_hot and fast_cold, and over the 8 mismatch samples a corner where a row has them.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| dc_mean_typical, bitstream mean error at +0.5 FS | 1 % FS | 0.0061 % FS | tt | schematic, modulator |
| dc_mean, the same at every corner | 1 % FS | 0.0666 % FS | slow_hot | schematic, modulator |
| dc_mean_negative, the same at -0.5 FS | 1 % FS | 0.0787 % FS | slow_hot | schematic, modulator |
| power while converting, from vdd (the co-simulated logic draws none) | 6.5 mW | 2.47 mW | tt | schematic, modulator |
| residual_offset after trim | 3 mV | 2.44 mV | slow_hot | schematic, calibration |
| raw_offset before trim (printed only) | none | 0.69 to 6.69 mV | 32 samples | schematic, calibration |
| calibration_time | 128 clocks | 40 clocks | every run | schematic, calibration |
| trim_step | 2 mV | 1.88 mV | tt | schematic, calibration |
| trim_range | at least 16 mV | 17.1 mV | slow_cold | schematic, calibration |
| ota1_gain over +-0.5 V | at least 55 dB | 55.9 dB | slow_hot | schematic, ota_gain |
| settling 14 ns into phase 2 | 1 % | 0.81 % | slow_hot | schematic, settling |
| stability, differential phase margin | at least 60 deg | 70.4 deg | fast_cold | schematic, stability |
| cm_stability, CMFB phase margin | at least 45 deg | 85.1 deg | slow_hot | schematic, stability |
| switch_settling, R C ln(4096) with 1 pF | 7 ns | 5.38 ns | slow_cold | schematic, switch_ron |
| clock non-overlap | 0.5 to 1.5 ns | 0.535 to 1.462 ns | fast_cold, slow_cold | schematic, clocks |
| DAC code changes inside phase 2 | 0 | 0 | every corner | schematic, modulator |
| undecided comparator samples | 0 | 0 | every run | schematic, modulator and calibration |
| co-simulation wrapper, mismatched bits | 0 | 0 of 320 | no corner | logic, walking_one |
| stability operating point against transient | 10 mV | 6.87 mV | slow_hot | schematic, stability |

The residual offset reaches 1.4 trim steps at slow_hot (2.44 mV against a 1.73 mV step), more than the one step that the search should leave. It meets the 3 mV limit, and the cause has not been looked into yet.

Not measured yet, and listed in signoff/pending: model_agreement and sndr (the Python model is not built), the logic bench and Icarus reset test, the OpenROAD flow rows, and the quantizer layout with its area. The comparator, adder and DAC benches in signoff/baceld.toml are design benches that no row uses, so `signoff run` reports them as not run.

## Set-up

The EDA tools (xschem, ngspice, Verilator, signoff) and the sky130A PDK under $PDK_ROOT are taken as installed on the machine. On a fresh machine two commands do everything:

```
make typical VIN=0.5     # main job: builds the netlists and the logic, runs the whole modulator at tt
make check               # tests: Python packages, build, unit tests, then signoff run on signoff/baceld.toml
```

`make check` installs the Python packages in requirements.txt with pip. CI runs `.ci/run`, which calls `make check`.

## Make targets

| Target | What it does |
|---|---|
| `make typical VIN=0.5` | whole modulator at tt and 1.8 V from a supply ramp, calibrated by the logic, prints the bitstream mean (VIN in FS) |
| `make corners` | the same bench at tt, slow_cold, slow_hot and fast_cold |
| `make cal-mc` | calibration bench over its fixed-seed mismatch set (8 samples a corner), printing raw and residual offsets, trim step and range |
| `make test` | Python unit tests |
| `make netlist`, `make cosim` | xschem netlists of the leaf cells, and the Verilator library of the logic for d_cosim |
| `make signoff` | `signoff run signoff/baceld.toml` |

## Sign-off

The project needs the `signoff` command, installed on the machine. `signoff run signoff/baceld.toml` runs every bench at the corners of signoff/baceld.limits.toml (a copy of the locked limits), holds each figure to its row, and ends with one verdict line. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failed item is listed in signoff/pending, which also lists the parts of the specification that are not built yet. The leaf cells are listed in signoff/baceld.toml, and the integrators and the modulator are included by the decks.

## CI ledger

From the same run on this machine (8 cores), which took 32 minutes from start to verdict. Each bench run uses one core, so its wall time is its core time.

| Bench | Runs | Core-minutes | Each |
|---|---|---|---|
| modulator | 8 (4 corners, +0.5 and -0.5 FS) | 163.9 | 20.5 |
| calibration | 32 (4 corners, 8 samples) | 44.4 | 1.4 |
| settling | 4 | 8.6 | 2.1 |
| stability | 4 | 3.4 | 0.9 |
| ota_gain | 4 | 3.3 | 0.8 |
| clocks | 4 | 0.5 | 0.1 |
| switch_ron | 2 | 0.1 | under 0.1 |
| walking_one | 1 | under 0.1 | under 0.1 |
| total | 59 | 224 | |

The total is above the 150 core-minutes planned, because a whole-modulator run takes about 20 core-minutes and not 10. On a 2-core machine the same work would need about 112 minutes, close to the 120-minute CI limit (an estimate from these figures, not a run).

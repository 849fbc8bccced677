# Input common mode that tracks the pair threshold

## Design

The input pair of OTA1 (pfet_01v8_lvt, W = 300 um, L = 0.5 um) stays in saturation while vcmi + |Vth| - Vfold exceeds its Vdsat, where Vfold is the fold node under the NMOS cascode. The bias cell therefore builds vcmi from a copy of that half circuit, fed from the 20 uA that the testbench supplies into ibias:

- MN7 (gate at vbnc) and MN8 (gate at vbn) make a replica fold node frep at the density of the OTA cascode and sink.
- MP4 feeds 10 uA into srep. About 6 uA of it crosses MN13 into frep, so srep sits one margin above the fold level.
- MP7 is an lvt device at the density of the pair, diode connected from srep, with its body at its source like the pair. Its gate qref is the fold level plus the margin less the pair's gate-source voltage.
- MN10 and MN11 form a level shift and follower, so vcmi is a low-impedance copy of qref and the integrators' switch charge does not load the replica. Since the start-up change (see the vcmi start-up note) MN11 runs at 1.2 times the density of MN10, which puts vcmi about 2 mV lower.

With the tail at vcmi + |Vgs|, the source-drain voltage of the pair equals the margin to within 40 mV at every corner.

## The margin falls with temperature

A fixed margin does not fit. The lvt threshold of the pair moves by 0.26 V between slow_cold (0.65 V) and slow_hot (0.38 V), while the window for vcmi is narrower than that:

- At slow_cold vcmi must stay above about 0.1 V.
- At slow_hot the settling error rises quickly once vcmi passes about 0.35 V, because the NMOS virtual-ground switches (gate at vdd = 1.62 V) lose overdrive. With the old bias cell and a longer resistor, slow_hot settling read 0.78 % at a vcmi of 0.22 V, 0.80 % at 0.29 V, 0.91 % at 0.35 V and 1.19 % at 0.42 V (the last with the first OTA, the others with an intermediate cut). The first version of this cell, with a poly resistor for the margin, put vcmi at 0.44 V there and gave 1.20 %.

With a fixed margin large enough for 0.1 V at slow_cold, vcmi would sit near 0.38 V at slow_hot and 0.53 V at ff, 1.62 V, 85 C (estimated from the operating points of the five cases). A resistor margin is worse still, since high R and its positive temperature coefficient make it largest at slow_hot. MN13 is therefore a diode-connected nfet_01v8_lvt near weak inversion, and its drop falls about 0.5 mV/K (0.60 V at slow_cold, 0.55 V at tt, 0.54 V at slow_hot, 0.49 V at ff, 1.62 V, 85 C). The pair keeps more margin cold, where it costs nothing, and vcmi stays between 0.15 V and 0.43 V.

## OTA changes for gain

The first OTA gave 55.4 dB at slow_hot on the new testbench and 55.6 dB with 50 mV more margin, so the margin alone could not reach 57 dB. Device operating points at the +0.5 V end showed two cascodes close to their edges at 1.62 V:

- The NMOS cascode at the 0.65 V output had 0.14 V above Vdsat and a gm/gds of 41. MN5 in the bias cell was widened (W = 1.45 um), which lowers the fold level from 0.35 V to 0.27 V at slow_hot, and the cascodes moved from L = 0.6 um to L = 1 um at the same W/L, with their replicas in the bias cell. The cascode gain at that end rose to about 90.
- The PMOS cascode at the 1.15 V output had 0.06 V above Vdsat at ff, 1.62 V, 85 C. It was widened from 210 um to 300 um (Vdsat from 0.16 V to 0.14 V).

The conductance at the fold node is still set mainly by the input pair (107 of 181 uS at slow_hot), and a larger margin adds little beyond about 0.35 V. Currents and ports are unchanged. The stability testbench gives 65.9 degrees at fast_cold, the lowest of tt, the four corners and the crossing.

## Results

All figures are from the schematic, with `signoff sim signoff/baceld.toml BENCH --corner CORNER`. The crossing is fast_cold with `--at vdd=1.62 --at temp=85`. The margin is the pair's Vds less its Vdsat at the +0.5 V end, from an operating-point transient of the same cells.

| Corner | vcmi (V) | Margin (V) | min_gain_db | Settling (%) | Bias power (mW) |
|---|---|---|---|---|---|
| tt | 0.300 | 0.44 | 60.06 | not run | 0.155 |
| slow_cold | 0.153 | 0.56 | 60.47 | not run | 0.133 |
| slow_hot | 0.331 | 0.40 | 58.09 | 0.768 | 0.138 |
| fast_cold | 0.257 | 0.49 | 61.34 | not run | 0.172 |
| ff, 1.62 V, 85 C | 0.430 | 0.33 | 57.71 | 0.473 | 0.141 |

The bias power includes the 20 uA reference. The old cell took 0.143 mW at tt. With these cells switch_ron gives 5.38 ns at slow_cold (limit 7 ns), and the stability testbench gives a phase margin of 65.9 degrees or more and a CMFB margin of 87 degrees or more at tt, the four corners and the crossing. Integrator 2 set that 65.9 degrees at fast_cold, and it later got a compensation load of 0.25 pF a side, after which the sign-off run gave 72.5 degrees (see the stability note).

## Summing-node shift

The summing node sits up to 25 mV from vcmi in conversion, and a lower input common mode takes the same amount off the margin. The deck parameter cm_offset moves the input common mode of ota_gain (`--at cm_offset=-0.025`), and the two hot cases gave:

| cm_offset (mV) | Margin at ff, 1.62 V, 85 C (V) | Gain there (dB) | Margin at slow_hot (V) | Gain there (dB) |
|---|---|---|---|---|
| -100 | 0.23 | 56.84 | 0.30 | 57.81 |
| -50 | 0.28 | 57.85 | 0.35 | 57.88 |
| -25 | 0.30 | 57.60 | 0.38 | 58.00 |
| 0 | 0.33 | 57.71 | 0.40 | 58.09 |
| +25 | 0.35 | 57.89 | 0.43 | 58.15 |
| +50 | 0.38 | 57.94 | 0.45 | 58.26 |

The lowest chord scatters by about 0.2 dB from run to run of the offset, so the curve is flat within that scatter from -50 mV upwards. The gain holds 57 dB down to about 0.28 V of margin at the crossing and drops below it at 0.23 V, so the design keeps 0.33 V there, which leaves room for the 25 mV shift and for switch charge. The slow_hot column came from the same deck and netlists run by plain ngspice with the slow_hot models.

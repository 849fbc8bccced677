# Input common mode that tracks the pair threshold

## Design

The input pair of OTA1 (pfet_01v8_lvt, W = 300 um, L = 0.5 um) stays in saturation while vcmi + |Vth| - Vfold exceeds its Vdsat, where Vfold is the fold node under the NMOS cascode. The bias cell therefore builds vcmi from a copy of that half circuit, fed from the 20 uA that the testbench supplies into ibias:

- MN7 (gate at vbnc) and MN8 (gate at vbn) make a replica fold node frep at the density of the OTA cascode and sink.
- MP4 feeds 10 uA into srep. About 6 uA of it crosses MN13 into frep, so srep sits one margin above the fold level.
- MP7 is an lvt device at the density of the pair, diode connected from srep, with its body at its source like the pair. Its gate qref is the fold level plus the margin less the pair's gate-source voltage.
- MN10 and MN11 form a matched level shift and follower, so vcmi is a low-impedance copy of qref and the integrators' switch charge does not load the replica.

With the tail at vcmi + |Vgs|, the source-drain voltage of the pair equals the margin to within 40 mV at every corner.

## The margin falls with temperature

A fixed margin does not fit. The lvt threshold of the pair moves by 0.26 V between slow_cold (0.65 V) and slow_hot (0.38 V), while the window for vcmi is narrower than that:

- At slow_cold vcmi must stay above about 0.1 V.
- At slow_hot the settling testbench loses accuracy once vcmi passes about 0.32 V, because the NMOS virtual-ground switches (gate at vdd = 1.62 V) lose overdrive. With the first OTA and the old bias cell, raising vcmi from 0.29 V to 0.42 V at slow_hot moved the settling error from 0.82 % to 1.19 %, and the first version of this cell, with a poly resistor for the margin, gave 1.20 %.

A resistor margin is also the wrong way round, since high R and its positive temperature coefficient make it largest at slow_hot. MN13 is therefore a diode-connected nfet_01v8_lvt near weak inversion, and its drop falls about 0.5 mV/K (0.60 V at slow_cold, 0.55 V at tt, 0.54 V at slow_hot, 0.49 V at ff, 1.62 V, 85 C). The pair keeps more margin cold, where it costs nothing, and vcmi stays between 0.15 V and 0.43 V.

## OTA changes for gain

The first OTA gave 55.4 dB at slow_hot on the new testbench and 55.6 dB with 50 mV more margin, so the margin alone could not reach 57 dB. Device operating points at the +0.5 V end showed two cascodes close to their edges at 1.62 V:

- The NMOS cascode at the 0.65 V output had 0.14 V above Vdsat and a gm/gds of 41. MN5 in the bias cell was widened (W = 1.45 um), which lowers the fold level from 0.35 V to 0.27 V at slow_hot, and the cascodes moved from L = 0.6 um to L = 1 um at the same density. The cascode gain at that end rose to about 90.
- The PMOS cascode at the 1.15 V output had 0.06 V above Vdsat at ff, 1.62 V, 85 C. It was widened from 210 um to 300 um (Vdsat from 0.16 V to 0.14 V).

The conductance at the fold node is still set mainly by the input pair (107 of 181 uS at slow_hot), and a larger margin adds little beyond about 0.35 V. Currents and ports are unchanged. The phase margin at fast_cold fell from 70.4 to 65.9 degrees.

## Results

All figures are from the schematic, with `signoff sim signoff/baceld.toml BENCH --corner CORNER`. The crossing is fast_cold with `--at vdd=1.62 --at temp=85`. The margin is the pair's Vds less its Vdsat at the +0.5 V end, from an operating-point transient of the same cells.

| Corner | vcmi (V) | Margin (V) | min_gain_db | Settling (%) | Bias power (mW) |
|---|---|---|---|---|---|
| tt | 0.300 | 0.44 | 60.06 | not run | 0.155 |
| slow_cold | 0.153 | 0.56 | 60.47 | not run | 0.133 |
| slow_hot | 0.331 | 0.40 | 58.09 | 0.768 | 0.138 |
| fast_cold | 0.257 | 0.49 | 61.34 | not run | 0.172 |
| ff, 1.62 V, 85 C | 0.430 | 0.33 | 57.71 | 0.473 | 0.141 |

The bias power includes the 20 uA reference. The old cell took 0.143 mW at tt.

## Summing-node shift

The summing node sits up to 25 mV from vcmi in conversion, and a lower input common mode takes the same amount off the margin. The cm_offset sweep of ota_gain at the two hot cases gave:

| cm_offset (mV) | ff, 1.62 V, 85 C (dB) | slow_hot (dB) |
|---|---|---|
| -100 | SWEEP | SWEEP |
| -50 | SWEEP | SWEEP |
| -25 | SWEEP | SWEEP |
| 0 | 57.71 | 58.09 |
| +25 | SWEEP | SWEEP |
| +50 | SWEEP | SWEEP |

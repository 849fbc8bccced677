# OTA layout

The OTA is drawn by layout/ota.tcl, which Magic runs in batch (`make build/layout/ota.gds`, or `make layout` with both sign-offs). Every transistor and capacitor is the kit's own device from the sky130A device generator, and the wiring is painted by the script. The sizes stand in a block at the top of the script, one line for each schematic device, with the fingers of one drawn unit. A unit is one generated device of two fingers (source, drain, source) where the schematic's nf is even, and of one finger where it is odd, so the fingers keep the schematic's width. The area is printed at the end of build/layout/ota.log.

## Floorplan

The rows are stacked from the bottom up, each row with its gates vertical, its sources and drains tapped on one side and its gates on the other:

| Rows | Devices | Arrangement |
|---|---|---|
| cmfb_p, cmfb_n | CMFB switches, phase inverters | n half left, p half right, inverters in the middle; Cc and Cs beside them on their own side |
| sinks_a, sinks_b | MN3, MN4, MN7, MN8 | each pair alternating, MN7 and MN8 in the middle; the second row is the first with each pair exchanged |
| ncasc | MN5, MN6 | a b b a |
| pair_a, pair_b | M1, M2 in their own n-well at tail | alternating, the second row exchanged (common centroid), a dummy at each end |
| pcasc_a, pcasc_b | MP9, MP10 | alternating, the second row exchanged |
| sources | MP7, MP8 | a b b a |
| tail_a, tail_b | MT | half each |

Rails of taps run between the groups: vdd under the CMFB, vss above it and between the two sink rows, tail above the pair, and vdd twice among the PMOS rows. Every row also has tap columns at its ends and between units, at most 16 um apart, because the 33 um fingers of the sinks reach further than 15 um from any rail.

Each channel between two rows carries one metal2 track for every net that a row beside it taps there. A net with tracks in more than one channel is joined by a metal3 jumper: the left half's nets up the left edge, the rest up the right edge, and the CMFB's own nets right beside the switches. Inside a channel the tracks of the two halves stand in mirrored order, with an empty track between foldn and foldp where nothing else separates them.

The sinks, the NMOS cascodes and the input pair are stacked next to each other so that foldn and foldp are short. The CMFB capacitors are tapped on the side facing the switches, over tracks of their own nets.

## Failures met while drawing

- A Tcl procedure named units hid Magic's own units command, so the script stopped before printing the area. The procedure is now called unit_count.
- A port label placed on a via moved to the via layer. Labels now sit on metal between vias.
- Magic reported 186 p-diffusion and 36 n-diffusion points more than 15 um from a tap (LU.2, LU.3), on the 33 um sink fingers and on rows that face no rail. Tap columns inside the rows fixed both.
- The metal3 pad of a via3 stacked on a via2 was under the 0.24 um2 minimum area. The via3 pads are now 0.5 um square.
- A script that stops on an error writes no GDS, but the previous one stays in build/layout, and an extraction then reads the stale layout without complaint. The make rule removes the GDS before Magic runs, so build it through make.
- The first wiring ran the CMFB's switched nodes (topp, botp, topn, botn) to jumpers at the block edges. Their long tracks coupled up to 9.2 fF to p2b and 10.6 fF to vbn against Cs of about 20 fF, and moved the output common mode of the extracted OTA in the gain bench to 0.76 V (0.85 V on the schematic). The CMFB's nets are now joined beside the switches, which brought every clock coupling on those nodes under 1.7 fF.

## Results

`signoff run signoff/ota.toml -j 2` ended SIGNOFF PASS in 12.5 minutes (23.4 core-minutes), with the sizes of the schematic at the time (sinks MN3 and MN4 at W = 500 um, L = 5 um, nf = 10, MN7 and MN8 at 30/3 um, nf = 2, NMOS cascodes at 80/0.5 um, nf = 8):

| Item | Value |
|---|---|
| Area | 20630 um2 |
| DRC (KLayout deck and Magic full rules) | 0 errors |
| LVS | match |
| Wiring capacitance, whole cell | 2288 fF, c only |
| ota1_gain at tt, slow_cold, slow_hot, fast_cold | 58.24, 59.02, 55.68, 59.55 dB |
| Planted fault (missing via2 under the CMFB capacitors' bottom plates) | caught by LVS |

The extracted netlist keeps each finger as its own transistor (357 in all, 36 in the schematic), so one ota_gain run took about 5 minutes at tt against 1.7 minutes on the schematic.

The fold nodes carry about 175 fF of wiring each, of which about 47 fF goes to tail and 44 fF to vbn, mostly from the drain strips inside the pair and the sinks. An earlier version of the same layout at tt, before the CMFB nets were joined locally and with a bias cell that was changing at the time, failed the gain bench because the servo could not hold the output on its levels. The same deck with the fold-node wiring taken out of the netlist held it. We did not repeat that test on the final layout.

## The extracted OTA in the models configuration

The extracted netlist is merged before it is simulated (layout/merge_fingers.py): parallel fingers become one transistor with nf fingers, as in the schematic, and wiring capacitors under 0.1 fF are dropped. Unmerged, one ota_gain run took about 5 minutes. Merged, it took 1.6 minutes and gave 57.9 dB at tt and 55.9 dB at slow_hot (58.2 and 55.7 dB unmerged, within the bench's chord scatter). With the sub-0.1 fF couplings kept, most of them from the clocks, the stability bench's transient took 250 s against 23 s for eight clocks at tt.

With the merged OTA in every bench of signoff/baceld.toml (`signoff sim signoff/baceld.toml stability settling`), settling held (0.48 % at fast_cold, 0.53 % at ff, 1.62 V, 85 C) and so did the differential phase margin (63.0 deg at fast_cold). cm_stability did not: 22.7 to 32.8 deg against 45 at the four corners, where the schematic gives about 97 deg. The loop that misses is OTA2's common-mode loop, in both phases. At fast_cold in phase 2 its gain is 4.7 at 1 MHz and 1.1 at 10 MHz, as on the schematic, but it rises again to 1.8 around 30 MHz to 100 MHz and crosses unity only near 220 MHz. OTA1, with its larger load, shows no such rise. We have not found which coupling makes it, so the models configuration keeps the OTA's schematic for now, and the item stands in signoff/pending.

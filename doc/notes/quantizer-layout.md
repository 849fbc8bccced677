# Quantizer layout

The quantizer is drawn by layout/quantizer.tcl, which Magic runs in batch (`make layout`). Every transistor is the kit's own device from the sky130A device generator, one generated cell for each size, and the wiring is painted by the script. The result is build/layout/quantizer.gds, with its area printed at the end of build/layout/magic.log.

## Floorplan

One comparator cell is placed twice. The low comparator is mirrored about the n-well rail, so the two share that rail and their p rows sit side by side in one well. The shared nets cross between the two in metal3: pc on the cell's axis, and vss from one substrate rail to the other.

Inside a comparator, every transistor stands in one of two rows with its gate vertical:
- The n row holds the input pair as A B tail B A, with a dummy at each end (gate, source and drain at vss). The latch n devices, the set and clear buffers and the NOR latch follow outwards.
- The p row holds the latch p devices, the four reset devices, the buffers and the NOR latch.
- Three metal2 channels carry the nets: the n drains below the n row, every gate between the rows, and the p drains above the p row. A net that appears in two channels is joined by a metal3 jumper across the rows, and each dn-side jumper is the mirror of its dp-side partner.
- A p-tap rail runs along the bottom edge and an n-tap rail along the top edge.

The trim array of dn lies to the right of the core and the array of dp is its mirror image on the left. Each unit is its own device. Slots are filled from the top row down, bit 4 first, and the leftover slots stay empty. The array takes the fewest columns that keep it under the well rail, so a change of trim_w or trim_l in the script is one edit. Each row's gates are joined by a metal1 bar, and the bars meet a metal1 spine that lands on the comparator's dp or dn track. The trim bits leave dn's array on the right, where each is joined across its rows in metal3 and climbs to a metal4 line. The metal4 lines cross the cell through the device bands of the arrays to five inverters beyond dp's array, whose outputs drive dp's rows.

## Results

| Item | Value | Run |
|---|---|---|
| Area | 1009.8 um2 | `signoff run signoff/quantizer.toml --only drawn` |
| DRC (KLayout deck and Magic full rules) | 0 errors | same |
| LVS | 60 devices and 19 ports match | same |
| Wiring capacitance, whole cell | 180.1 fF | same, c only |
| Wiring capacitance on dp and dn | 17.1 fF each | extracted netlist |

The comparator bench ran on the extracted quantizer through a copy of signoff/baceld.toml with the quantizer's layout key, with no mismatch:

| Corner | Offset | Trim step | Trim range | Schematic step and range |
|---|---|---|---|---|
| tt | 0.28 mV | 0.96 mV | 14.6 mV | 1.85 mV, 26.5 mV |
| slow_cold | 0.09 mV | 0.63 mV | 9.5 mV | 1.23 mV, 17.9 mV |
| slow_hot | 0.28 mV | 0.89 mV | 13.5 mV | not run |
| fast_cold | 0.09 mV | 0.93 mV | 14.0 mV | not run |

The calibration bench ran on the extracted quantizer alone (`signoff sim signoff/quantizer.toml calibration --corner tt,slow_cold --samples 2`), two mismatch samples a corner:

| Corner | Raw offset | Residual offset | Trim step | Trim range | Clocks |
|---|---|---|---|---|---|
| tt | 1.19 to 2.74 mV | 0.64 to 1.08 mV | 1.05 to 1.09 mV | 14.2 mV | 39 |
| slow_cold | 1.33 to 2.82 mV | 0.51 to 0.56 mV | 0.75 to 0.82 mV | 9.2 mV | 39 |

No sample was undecided. The other corners and the full eight samples were not run.

## Trim range lost to wiring

The schematic carries no wiring on dp and dn, and their device capacitance is about as large as the 17 fF that the layout adds. The trim step therefore halves on the extracted quantizer, and the range at slow_cold (9.5 mV) misses the 16 mV trim_range row once that row is judged on the layout. The residual offset row is not at risk from this, since the step only gets finer, but raw offsets beyond the range would be.

We tried larger units in a copy of the script, on the same extracted comparator bench. Units of W = 0.84 um gave 20.8 mV at tt and 14.4 mV at slow_cold (in the first, wider floorplan). Units of W = 1.2 um in the present floorplan gave a step of 1.71 mV and a range of 24.8 mV at tt, 1.18 mV and 17.3 mV at slow_cold, and 1.64 mV and 24.0 mV at slow_hot, for 1090.6 um2. Both trim rows would then hold on the extracted quantizer with no mismatch. The schematic and the script still have W = 0.42 um, because the schematic with 1.2 um units would have a step near twice the 2 mV limit.

## Failures met while drawing

- A Tcl procedure named snap hid Magic's own snap command, which the device generator calls, so every generated device came out at the wrong scale. The procedure is now called grid.
- Saving a generated cell with a path renamed it in Magic. The last device cell (the lvt pfet of the old calibration short) then never reached the GDS, and LVS counted no pfet_01v8_lvt in the layout. Cells are now saved from inside build/layout/devices.
- Metal2 tracks 0.2 um tall between via landings 0.32 and 0.37 um tall left notches under 0.14 um where two vias stood close on one track. Tracks are now as tall as a via2 landing.
- The n-tap diffusion ran to the cell's edge, where the well did not overlap it by 0.18 um. The rail diffusion is now inset by 0.2 um.
- A port label placed beyond the end of its track made an isolated metal2 patch, so the port was open and the patch broke the minimum area rule. Labels now sit on the tracks.
- A via stack beside a dummy's vss contact left a 0.02 um metal1 notch. The stack now sits on the contact.
- The first floorplan gave each comparator a systematic offset of 2.1 mV with no mismatch, from unequal wiring on the latch nodes and on the two drain nodes. Putting lp and ln, and set and clr, on shared rows of the upper channel, and ordering the gate channel qh, lp, ln, qb, cut it to 1.5 mV. The outer pair fingers give dp a longer drain track than dn, so the dn track is lengthened to the same span, which brought the offset to 0.28 mV.
- The quantizer schematic changed while the layout was drawn: the calibration short, its inverter and the cal and vcm ports left the cell. The layout followed, and the room that the short had used went to a narrower floorplan (1964 um2 before, 1009.8 um2 after).

# Trim units that do not follow Vth

The drawn trim misses its rows through two effects, and we looked at both before changing the unit. The array sits on dn alone, so each code changes the total capacitance of the comparator's drain nodes and the step grows towards code 31. The units are minimum-length MOS capacitors, whose value spreads with their own threshold. The runs below used the comparator's bisection (reset before each trial, 12 halvings) on the extracted netlist of the present layout with its trim devices replaced, so the wiring of the old arrays stands in for the new ones. No mismatch was applied.

## MIM units

The smallest MIM the kit allows (1 um by 1 um, 2.76 fF at tt with its edge) is too large for these nodes. A one-sided array of 1 um by 2 um units, the smallest that leaves room for a drawn half unit of 1 um by 1 um, gave 2.8 mV a code at tt. A complementary array of 1 um by 1 um units gave 4.3 mV a code, and still 2.8 mV with a 25 um2 MIM added on each node. The rows need about 1.1 mV at slow_cold.

## One-sided array

Long-channel units (W = 0.42 um, L = 0.52 um) in the planned arrangement (array on dn, dummies on dp, a half unit on each side) kept the old nonlinearity:

| Corner | Step at code 0 | Step at the carry | Step at code 30 |
|---|---|---|---|
| slow_cold | 1.52 mV | 1.99 mV | 2.70 mV |
| slow_hot | 2.07 mV | 2.74 mV | 3.75 mV |

The spread within one corner (1.77) is already near the 1.875 that both rows allow together. A half-unit balance does not help here, since the low codes carry the small steps and the balance only moves half a code from the up side to the down side. In the drawn design the down side is the short one for the same reason (23.1 mV over 16 codes against 26.3 mV over 15 at tt).

## Complementary arrays

Each bit then has its units on dn, driven by the bit, and as many on dp, driven by its inverse from a small inverter in the quantizer. A code moves capacitance from one node to the other, so dp + dn stays constant, the trim is linear and it balances at 15.5 without a half unit. The step is two units' worth, so the units need a fixed load on each node to stay long:

| Unit, load | slow_cold | slow_hot | fast_cold |
|---|---|---|---|
| L = 0.36 um, ideal 100 fF | 1.095 mV at every code | 1.41 to 1.53 mV | not run |
| L = 0.42 um, MIM 6.8 um by 6.8 um | 1.17 to 1.21 mV | 1.52 to 1.64 mV | 1.80 to 1.88 mV |
| L = 0.42 um, nfet_01v8 4 um by 3 um, always inverted | 1.29 to 1.37 mV | 1.68 to 1.84 mV | 1.64 to 1.76 mV |

The steps are those at code 0, at the carry and at code 30. A MIM load widens the spread of the largest to the smallest step to 1.6, because its value is high at the slow corners and low at fast_cold, the opposite of the pair's I/gm. A MOS load tracks the units' oxide, and the spread falls to 1.43, with 20.7 mV of range each way at slow_cold.

## Why the redraw was withdrawn

The complementary arrays with L = 0.36 um units and the 4 um by 3 um loads were drawn (1553.25 um2, Magic DRC clean, and the extracted devices and nets checked against the schematic by script). On the calibration bench the search at slow_cold ended at codes 0 and 31. The load makes the comparator slow: with 2 mV at its input the latch regenerates 7.85 ns after pc at slow_cold, against 4.66 ns for the drawn design and 4.15 ns for the same arrays without the load, so the decisions reach the capture edge of p1. The script and schematic went back to the drawn design, and the trim rows stay open.

The unit and the comparator have to be sized together. Two ways remain, neither run yet:
- complementary arrays with no load and units near minimum length (W = 0.42 um, L = 0.15 um), about 1.05 mV a code at slow_cold by scaling the runs above;
- a faster comparator (tail and input pair resized) that carries the load at the present speed, so the units can stay long.

## Second round: low-Vt units without a load

We took the first of the two ways, complementary arrays with no added load and units near minimum size, and sized the unit with a short study before drawing. The study bisected trip points at codes 0, 15, 16 and 31 on the extracted netlist of the drawn quantizer with its trim devices replaced, four mismatch seeds a corner, with gear integration and the NOR latches set at the operating point (doc/notes/comparator-bench.md). The table gives the carry step (15 to 16) of both comparators over the four seeds.

| Unit, W by L | slow_cold | slow_hot | fast_cold |
|---|---|---|---|
| nfet_01v8, 0.42 um by 0.15 um | 1.12 to 1.92 mV | 1.55 to 2.32 mV | 1.67 to 2.01 mV |
| nfet_01v8_lvt, 0.42 um by 0.15 um | 1.11 to 1.30 mV | 1.52 to 1.69 mV | 1.63 to 1.72 mV |

The nfet_01v8 units spread as the old varactors did. The kit multiplies a device's threshold shift, its mismatch included, by a factor that grows as W and L shrink (about 4.2 at 0.42 um by 0.15 um), so one unit has a threshold sigma near 55 mV. A unit that is only just inverted while dp and dn fall then changes its capacitance with it. The low-Vt device carries no such factor on its mismatch (about 22 mV for one unit), and its units stay well inverted, so its steps hardly move. Without mismatch the two gave steps within 5 % of each other.

Without a load the comparator is also faster than the drawn one. On the extracted layouts at slow_cold, from reset with both NOR latches set, the latch outputs part by 0.8 V 3.23, 2.82 and 2.59 ns after pc for 2, 5 and 10 mV at the input, against 4.67, 4.31 and 4.10 ns for the drawn quantizer, because the new arrays carry less capacitance than the 1.45 um units.

Behind the adder copy the step is about a fifth smaller than with 100 ohm sources, since the pair's kickback onto the floating inputs takes part of it. On the calibration bench, 0.42 um low-Vt units left 15.9 to 16.2 mV of range at slow_cold (three samples), so the unit was widened to 0.46 um, which the study put at 8 % more step. The arrays are drawn as the first round drew them (bit lines in metal4 to five inverters beyond the dp array), without the loads, and leftover slots now stay empty instead of holding vss dummies. The quantizer grows from 1100.9 um2 to 1278.2 um2.

Each attempt below ran the calibration bench on the extracted layout at tt, slow_cold, slow_hot and fast_cold with eight mismatch samples each (`signoff sim` with a copy of signoff/baceld.toml whose quantizer keys point at the work copies).

| Attempt | Trim units | trim_range, least | trim_step, largest | Residual, worst | Undecided | Calibration |
|---|---|---|---|---|---|---|
| 1 | nfet_01v8_lvt, 0.46 um by 0.15 um, complementary, no load | 17.10 mV (slow_cold sample 3) | 1.904 mV (tt sample 2) | 1.90 mV (fast_cold sample 8) | 0 | 40 clocks |

By corner, the largest step was 1.90 mV at tt, 1.39 mV at slow_cold, 1.72 mV at slow_hot and 1.87 mV at fast_cold, and the least range 25.6, 17.1, 23.9 and 24.7 mV. Raw offsets ran from 1.2 to 6.7 mV. Both trim rows are met with little room on the step (0.10 mV), and tt, not slow_hot, now sets the largest step. The schematic and the script in the tree are those of attempt 1.

# Quantizer calibration short

The quantizer used to short each comparator input to vcm through an lvt transmission gate (about 8 kOhm) while cal was high. The search therefore ran with its inputs held by that gate, while in conversion each comparator decides with its inputs floating on the adder's right plates (about 0.36 pF a side). The kickback of the input pair lands differently in the two cases, so the code found was biased against the trip points that matter in conversion.

- In the new calibration bench, at tt with nominal devices, the search kept code 15 although the trip point at code 16 was -0.15 mV, and the residual came out 2.04 mV against a local step of 1.91 mV (`signoff sim signoff/baceld.toml calibration --corner tt --samples 0`, schematic).
- The same deck with the short tied off found code 16, with a residual of 0.15 mV.

This is also what the first circuit showed at slow_hot, where the residual reached 1.4 average steps. We removed the short, with the quantizer's cal and vcm ports. The adder now supplies the zero input during calibration (its left plates stop sampling while cal is high), so the comparators calibrate in the conditions in which they convert. Benches that use the quantizer alone put a copy of the adder's output in front of it.

In the sign-off run (extracted quantizer, eight samples at four corners) the residual was at most 1.77 mV. In 59 of the 64 comparator trims it lay within the step from the code found to the next code up. In the other five the search stopped one code low, up to 1.5 steps from zero, so its zero-input decisions still differ from the bisection's trip points by about 0.5 mV. The cause of that is not found yet.

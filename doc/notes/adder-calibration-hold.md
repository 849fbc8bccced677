# Adder during calibration

In the first circuit the adder kept sampling the input and the integrator states while cal was high, and redistributed them onto the comparator inputs every phase 2. The quantizer's calibration short (about 8 kOhm) could not hold the inputs against that charge, so at ss, -40 C, 1.62 V the comparators saw -9.9 mV (input 0) and +19.8 mV (input +0.5 FS) at the pc edge and the search ended 8 and 13 codes away from the codes found on the quantizer alone. At tt the codes differed by one at most, so only the corners showed it.

The adder now has a cal input and does two things while cal is high.

- Its sampling gates (input, x1', x2' and threshold branches) are driven by p1d AND NOT cal, through one NAND and one inverter, so the left plates stop sampling.
- Its left-plate shorts between the P and N plates of each branch close on p2d OR cal, through one NOR and one inverter, so those plates stay equal in both phases.

The right plates are still reset to vcm in phase 1 and float in phase 2 as in conversion, with no charge arriving, so the comparators calibrate at zero input in the conditions in which they later decide. The kf branch samples vcm during calibration (up and dn are held at zero), so it needs no gating. The gates add about two gate delays to the fall of the sampling gates and to the rise of the shorts, an estimated 0.3 to 0.5 ns at slow_cold. That delay was not measured on its own; the modulator runs at every corner, dc_mean among them, include it.

Two earlier versions failed.

- The first also held the right plates at vcm through extra lvt gates while cal was high. With those stiff inputs the comparators calibrated in other conditions than they convert in, and the nominal-device trip point at the code found came out 1.9 mV against a 1.79 mV local step at tt (`signoff sim signoff/baceld.toml calibration --corner tt --samples 0`, schematic), so the holds were removed.
- The second let the left plates float in phase 1 with the shorts on p2d alone. The review of that change worked out that each phase-1 reset of the right plates then leaves the opposite differential on the floating left plates, and the next short puts about 0.7 of it back on the comparator inputs, so a decision is carried into the next cycles and a small error is amplified by about 3.6 during calibration only. Keeping the shorts closed while cal is high forces that differential to zero.

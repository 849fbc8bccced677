# Summing-node common mode of the first integrator

The first circuit only shorted the left plates of Cs1, Cd1 and Cs2 to each other in phase 2. That moves differential charge, but it gives the common-mode charge on the summing nodes no path back to any reference, so switch charge walked the summing-node common mode away from vcmi. After 40 clocks of reset and a conversion it sat 67 mV under vcmi at tt, 74 mV at slow_hot and 133 mV at ff, 85 C, 1.98 V, where OTA1's input pair was close to leaving saturation.

We now connect every left plate to vcm in phase 2 (p2d), in both integrators and in the DAC. Each cycle Cs1 and Cd1 then carry the summing nodes back to vcmi, so the common mode has an anchor of about T/(2 Cs) from each side. The new switches sit inside the phase-2 settling loop of OTA1, so the first integrator uses two lvt transmission gates a side (one gate measures 344 Ohm at slow_hot and 0.9 V in the `switch_ron` bench, two about 170 Ohm), and the DAC's single gate a side is twice the old short's width. P and N sides meet vcm at the one port of each cell.

The modulator bench prints `summing_cm_offset_mv`, the summing-node common mode against vcmi read at the end of phase 2 over the last 64 of the 288 clocks of conversion. It gave 6.4 mV at tt (`signoff sim signoff/baceld.toml modulator --corner tt`, schematic), against the project's row of 25 mV.

# OTA DC gain

## Load devices

The first folded cascode used pfet_01v8_lvt for the tail, the load sources and the load cascodes. It gave about 45 dB at tt and 40 dB at the swing ends at slow_cold. At the 0.2 V to 0.3 V that the 1.62 V supply leaves across each load device, the lvt PMOS has an intrinsic gain of only 5 to 15, and it needs a very wide device for a 0.15 V vdsat.

We moved the tail and the load sources to pfet_01v8 at L = 1 um. Its high threshold only moves the gate (vbp sits near 0.4 V at slow_cold), while its intrinsic gain at 0.25 V is three to five times that of the lvt device. The load cascodes stay lvt because their gate must sit above 0.5 V. With the input pair at L = 0.5 um and the NMOS cascodes at L = 0.6 um, the gain with an ideal CMFB is 62 dB at tt and 58.6 dB at slow_hot with 0.5 V differential output.

## Switched-capacitor CMFB load

With Cs = 0.1 pF the clocked ota_gain bench read 52 dB where the ideal CMFB gave 62 dB. Each cycle Cs takes the charge Cs vd/2 from each output and gives it to vcm, which is a resistor T/Cs (about 300 kOhm) from each output to the common mode. Cs is now 20 fF (about 1.5 MOhm), and a third of each folding sink is driven by the CMFB so that the control node carries less gate capacitance and the loop still settles in about 0.5 us.

## Later changes

The sizes above are those of the first OTA. For gain at the +/-0.5 V ends at 1.62 V, the NMOS cascodes later moved to L = 1 um (W = 40 um) and the PMOS cascodes to W = 300 um, as the vcmi tracking note describes, and the figures of that note replace the ones here.

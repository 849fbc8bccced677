# Settling bench: common mode not settled after a short reset

The first settling run held the integrators in reset for four clocks and read a 21 % error, with a step of 0.37 V where 0.475 V was due. The summing nodes sat at -0.15 V instead of vcmi, so the input branch lost a third of its charge. The switched-capacitor CMFB of the OTA starts from an arbitrary control voltage after the operating point and settles in about 0.5 us, and the output common mode, carried through Ci, pulled the summing nodes down with it.

The bench now holds reset for 64 clocks (2 us) before each step, as the modulator does through its reset and calibration, and reads 0.32 % at tt. The whole-modulator runs start from a supply ramp and convert only after calibration, so the same start-up is covered there by dc_mean at every corner.

The ideal step was first computed from the input and reference pins 0.5 ns before p2 rises. That instant lies in the non-overlap gap, after the sampling switches have opened, and the pins ring through their source resistance there by up to 15 mV at the slow corners. The bench read 1.36 % at slow_cold from that error alone. It now reads the pins 0.1 ns before p1d falls, where the charge is taken, and gives 0.13 % at slow_cold and 0.81 % at slow_hot.

The model runs the settling bench at every corner of its own runs as well, so the bench was made shorter. The control nodes of both CMFB loops now start at vbn, next to where they settle, as in the OTA gain bench, and the reset before the first step is 16 clocks. At tt this reads 0.113 % against 0.106 % after 64 clocks from the operating point, and a run takes 42 s of CPU in place of 140 s (signoff sim at tt, schematic).

# Whole-modulator run time

A whole-modulator run of the first circuit took 20.5 core-minutes for 11.75 us. Three changes bring it under 9 core-minutes without moving its figures.

- Only the vectors that the post script reads are saved, which cuts memory from about 2 GB to a few hundred MB.
- Trapezoidal integration with KLU took the tt run from about 17 to 13 core-minutes.
- The d_cosim logic makes ngspice lower trtol to 1 for the whole circuit. Setting xtrtol to 7 took the tt run from 12.9 to 8.6 core-minutes and the slow_hot run from 11.3 to 6.1. The bitstream mean moved from 0.49988 to 0.49994 at tt and from 0.49915 to 0.49921 at slow_hot, and power by 0.01 % (scratch copies of the sign-off deck run by plain ngspice, schematic, one thread each, with the machine shared).

The calibration bench keeps the default, because there the trip points near balance moved by up to 2 mV with xtrtol = 7.

KLU does not help every deck. With `.option klu` the calibration bench took 10.9 core-minutes for a residual-only run at tt, against 1.3 without it, so the calibration deck keeps the default sparse solver.

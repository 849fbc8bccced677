# Quantizer trim array

The first trim array used one multi-finger varactor a bit (nf = 1, 2, 4, 8, 16). Its step at the major carry (code 15 to 16) came out about 1.65 mV at slow_cold against a 1.27 mV average, because each device adds edge capacitance of its own. Building every bit from separate single-finger unit devices removed this, and the same step is now 1.06 mV against a 1.23 mV average at the same mismatch seed. The units of a bit were later merged into one unit device with mult = 2^k, which keeps the unit's edge capacitance per unit and cuts the quantizer from 180 to 70 devices, so the whole-modulator run is shorter. The comparator testbench gave the same step and range as before (1.855 mV and 26.46 mV at tt, 1.233 mV and 17.89 mV at slow_cold, no mismatch). The units of one bit now share one mismatch draw.

With no mismatch the two comparators are exactly balanced, so a bisection trial at exactly 0 V stays metastable and shows up in metastable_count. The comparator testbench sets the upper end of its search span a quarter step high so that no trial lands on the balance point.

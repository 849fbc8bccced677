# Quantizer trim array

The first trim array used one multi-finger varactor a bit (nf = 1, 2, 4, 8, 16). Its step at the major carry (code 15 to 16) came out about 1.65 mV at slow_cold against a 1.27 mV average, because each device adds edge capacitance of its own. Building every bit from separate single-finger unit devices removed this, and the same step is now 1.06 mV against a 1.23 mV average at the same mismatch seed.

With no mismatch the two comparators are exactly balanced, so a bisection trial at exactly 0 V stays metastable and shows up in metastable_count. The comparator testbench sets the upper end of its search span a quarter step high so that no trial lands on the balance point.

# Virtual-ground switches of the first integrator

With vcmi now tracking the input pair, it reaches 0.33 V at slow_hot, and the NMOS switches that take the right plates of Cs1 to vcmi and to the summing nodes have their gate at vdd = 1.62 V. At 2 um they left 0.77 % of settling error 14 ns into phase 2 at slow_hot, against the 0.7 % we aim for (`signoff sim signoff/baceld.toml settling --corner slow_hot`, schematic). They are now 4 um wide, and the same run gave 0.36 %. The wider switches inject more charge, but the charge is common to both sides and the left-plate switches to vcm return it every cycle.

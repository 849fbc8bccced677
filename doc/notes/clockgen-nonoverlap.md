# Clock generator non-overlap window

Every gap in the clock generator is made of regular-Vt gate delays, and these grow by a factor of about 2.3 from fast_cold to slow_cold. The widest gap is the p1 fall to p2 rise, which is the shortest gap (p1d fall to p2 rise) plus the p1d lag. A first cut with a 0.25 ns lag at tt and two feedback inverters gave 0.50 ns at fast_cold and 1.82 ns at slow_cold, so the 0.5 ns to 1.5 ns window could not be met.

We removed the feedback inverters (the NOR gates now take p1d and p2d directly), balanced the loads on ph1_raw and ph2_raw with a dummy copy of the pc gate inputs, and cut the lag to about 0.13 ns at tt. The clocks testbench then gives 0.54 ns at fast_cold and 1.46 ns at slow_cold, which leaves about 40 ps at each end. A wider margin, or a lag of 0.3 ns, needs a delay that varies less across corners than a gate, for example a poly resistor into a MIM capacitor in the feedback path.

A pulse clock source with 200 ps edges made ngspice stop with "timestep too small" at its falling breakpoint when the print step was 10 ps. The testbench uses a repeating PWL source and a 20 ps step.

# Bench control scripts

- The first calibration bench kept its results in vectors made with `let`. Each `tran` and `linearize` opens a new plot, and the vectors of the old plot are then out of reach, so every bisection trial read an empty value. Results that must outlive a run are now kept in control variables (`set`), and vectors are used only inside one plot.
- A `.param` is not visible inside `.control`, so `tran 0.1n $&stop` had no stop time. The modulator and settling benches now give the analysis as a `.tran` card with parameter expressions and start it with `run`.
- The walking-one stimulus first checked the outputs one clock after the last calibration edge, where the feedback register had already taken the next decision. The check now sits on the edge that raises cal_done.
- The whole-modulator run took about 25 core-minutes with a 0.1 ns maximum step. A 1 ns maximum step (the output is still linearized on a 0.1 ns grid) cut a 1 us profile run from 77 s to 58 s, and the tt run gave the same bitstream mean (0.49994) as before.

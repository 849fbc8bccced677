# Model against its difference equations

The model's tests used to check only loose figures (SQNR between 66 and 76 dB, DC means within 0.2 % FS), so a non-delaying second integrator, kf times 1.5, a missing input feed-in or a threshold times 1.4 all passed. The tests now carry the loop a second time, written in full-scale units straight from the architecture, and the model must give the same codes and the same states code for code at 0.5 and 0.9 FS, with the plan's ratios and ideal amplifiers. Each of the four slips above, applied to a copy of the model, fails the code-for-code comparison, the state peaks and the SQNR known answer.

## Second-stage scaling

The plan's k2 = 0.2 is the scale of x2 against the double integral of the loop error. The second integrator's own gain is Cs2/Ci2 = 0.2 pF / 0.5 pF = 0.4, which with k1 = 0.5 gives that 0.2, and only then does the adder weight of 2.680 give b2 = 0.5359. The reference uses 0.4 per stage.

## Ideal SQNR at 119 kHz

The ideal loop at -6 dBFS with the tone at bin 61 of 16384 gives 73.29 dB when the tone starts at phase zero and 512 clocks are dropped, 73.15 dB with none dropped, and 73.32 dB and 73.18 dB with the exact coefficients (kf = 3 - sqrt(3)). The plan's 73.2 dB lies within these. The figure moves between 73.3 and 75.4 dB with the tone's starting phase, so the known answer holds the phase and the dropped clocks fixed.

## OTA transfer past the range

The model clips each integrator at the ends of the measured transfer, with the OTA's gain collapse taken from the table. ota_gain walks the output to +-0.71 V. Where the gain is near 70 dB a 10 mV level moves the input by a few microvolts, and the input can dip between levels in the bench's noise. The model's charge balance only needs Ci x + (Ci + C + Cp) h(x) to rise, so the reader cuts the table where the output stops rising and leaves such dips in. The operating-point listing of the same log also prints the bench's node `level`, with one value, which the reader skips.

## States at 0.5 FS

At +0.5 FS and tt (schematics with the extracted quantizer, one run) the transistors gave x1 at 88.0 mV rms and 135.3 mV peak, and x2 at 114.8 mV rms and 162.1 mV peak, read just before p1 falls over the 256 measured clocks. The model at the same input gave 85.3, 160.5, 118.4 and 166.2 mV, so state_error_pct was 18.6 % and the x1 peak set it. The rms figures agree within about 3 %. The x1 peak is fragile at this input, because 0.5 FS puts the loop on a limit cycle that the ratios pick: the plan's ratios give 125 mV, the netlist's ratios (b1 1.8085, kf 1.2665) 157 mV with no noise and no other block effect, and 192 mV over 2000 clocks instead of 256. The noise terms move it by 5 mV at most. A DC input between the levels would be a steadier place for the peaks.

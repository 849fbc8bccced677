# Noise estimate: charge node of the second phase

The first cut of the noise deck read the phase-2 noise at the integrator output (x1p - x1n) and referred it to the input by Ci1/Cs1. That gave 594 uV a sample at slow_hot, five times the sampling part. The charge that phase 2 leaves on Ci1 follows the voltage across Ci1, not the output alone, and the summing nodes move with the output at high frequency, where most of the OTA's noise lies. Across Ci1 the total was 142.5 uV at slow_hot against 296.8 uV on x1.

The deck now reads (x1p - sum1p) - (x1n - sum1n). The estimate at slow_hot is 309.5 uV a sample, 38.7 uV rms in band (sign-off run, schematic).

Two effects of the kit remain in the figure. The switch models give less channel noise at zero drain-source voltage than 4kT gds, so the sampled noise across Cs1 came to about 0.8 of kT/C in power at tt and slow_hot. The OTA's flicker noise is integrated with the rest and was 6.4 % of the output noise power in the first cut.

## Charge across Cs1 and Cd1, and the band split

The voltage across Ci1 still overstated the phase-2 charge (286.1 uV a sample at tt against 226.8 uV from the charge that leaves Cs1 and Cd1), and the model divided the whole frozen-phase total by the oversampling ratio, so OTA1's flicker kept only 1/64 of its power in band. The deck now reads the charge across Cs1 and Cd1 in phase 2 and splits it at the band edge:
- above 250 kHz it is sampled noise, spread over the Nyquist band with the phase-1 terms (`sample_noise_uv`);
- from 100 Hz to 250 kHz it is OTA1's in-band noise, flicker included, which the model adds as it is (`ota_inband_noise_uv`, also the ota1_noise row).

The input's 100 Ohm source resistors, and 50 Ohm in series with clk and rst, are in the deck. On the first OTA this gave 252 uV a sample and 35.7 uV in band at tt, which is what led to the sink change in ota-flicker.md.

# Noise estimate: charge node of the second phase

The first cut of the noise deck read the phase-2 noise at the integrator output (x1p - x1n) and referred it to the input by Ci1/Cs1. That gave 594 uV a sample at slow_hot, five times the sampling part. The charge that phase 2 leaves on Ci1 follows the voltage across Ci1, not the output alone, and the summing nodes move with the output at high frequency, where most of the OTA's noise lies. Across Ci1 the total was 142.5 uV at slow_hot against 296.8 uV on x1.

The deck now reads (x1p - sum1p) - (x1n - sum1n). The estimate at slow_hot is 309.5 uV a sample, 38.7 uV rms in band (sign-off run, schematic).

Two effects of the kit remain in the figure. The switch models give less channel noise at zero drain-source voltage than 4kT gds, so the sampled noise across Cs1 came to about 0.8 of kT/C in power at tt and slow_hot. The OTA's flicker noise is integrated with the rest and was 6.4 % of the output noise power in the first cut.

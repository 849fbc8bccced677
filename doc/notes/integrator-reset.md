# Integrator reset left a differential offset at the slow corners

The settling bench missed at slow_hot with 3.6 %. During reset the summing nodes were tied to vcmi and the outputs to vcm, but the sampling capacitors still dumped their charge onto the summing nodes each phase 2. The reset switches let the two summing nodes differ by up to 70 mV, and the OTA, open-loop in reset, drove about 0.13 V of differential output through the output reset gates. The step of the bench then started from 0.13 V and ran past the +0.5 V range where the OTA gain holds.

Both integrators now also short their summing nodes to each other during reset (an NMOS at vcmi). The output after reset is within 5 mV of zero at slow_hot, and the settling error there is 0.29 %.

# DAC charge measured by an integral of the switch current

The first DAC bench held the summing nodes at 0.25 V with ideal sources and integrated their current over phase 2 (`meas integ`). With a 25 ps step the result read 1.2 % low, and a 0.5 V step on a lone 1 pF capacitor read 0.5 % high. The error is in the trapezoidal sum over the current spikes of the switches and falls to 0.14 % with a 5 ps step, at four times the run time.

The bench now holds each summing node with an ideal integrator (gain 1e5, 2 pF of feedback) and reads the charge from the voltage across the feedback capacitor, which the simulator conserves. The same integrator measures the drawn 1 pF reference. The step error is then 0.12 % at tt with a 25 ps step.

# Measuring the CMFB loop

A Tian probe at the OTA output pins does not break the CMFB loop, because Cc and the sinks it drives are both inside the cell, on the OTA side of the probe. In common mode the probe there only sees the weak path through the integrator capacitors and the input pair. We measure the CMFB loop at the control node instead, with Blackman's formula: the impedance at ctrl with the loop running, against the same impedance with both fold nodes tied to their operating-point voltages (which kills the loop without changing the capacitors on ctrl), gives T = Zdead/Zclosed - 1.

The operating point for the AC runs holds ctrl at its transient value through 1 TOhm. With the loop open at DC the output common mode moves by a few hundred mV for each mV on ctrl, so the transient must be settled and accurate. The first version, with the default tolerance and 1.5 us of settling, missed the transient common mode by 600 mV. That first bench also took its operating point with the integrators in reset, because its reset source had no DC level. The rebuilt bench and its operating point are described in the stability note.

# OTA1 flicker noise and its current sinks

In the first OTA the NMOS folding sinks set the in-band noise. A .noise run of integrator 1 frozen in phase 2, integrated from 100 Hz to 250 kHz at the modulator input, gave 35.7 uV at tt, and the sinks XMN3, XMN4 (vbn) and XMN7, XMN8 (ctrl) carried 93 % of that power, almost all of it flicker. The input pair carried 4 %.

At a fixed current the flicker of a sink, referred to the pair's input, falls with the square of its channel length and hardly depends on its width, so the sinks were made long. The bias cell's vbn devices (reference diode, fold replica and the two mirrors on vbn) got the same length, so the mirror ratio holds.

## What failed on the way

- Sinks at L = 6 um and half the old density (W = 240 um, CMFB sinks W = 120 um) gave 12.4 uV at tt, but the phase margin fell from about 75 deg to 56 deg (slow_cold, integrator 2 and the hold phase of integrator 1), and the OTA gain at the swing ends fell to 45 dB at slow_hot. A long sink close to the edge of saturation has a gate-drain capacitance of 0.3 to 0.5 pF (0.5 pF at slow_cold, Vds 0.27 V against a vdsat of 0.14 V), which loads the fold nodes and pulls the fold pole down. Raising the fold level for more sink headroom brought the margin back but cost the cascodes their headroom at the 0.65 V end of the swing.
- The CMFB sinks at L = 6 um put about 8 pF of gate on ctrl against two 0.1 pF coupling capacitors. The switched-capacitor loop then needed well over 100 clocks to settle, so the stability bench froze an unsettled loop (ctrl moved 20 mV to 35 mV into its operating point, against 2 mV allowed) and the clocked gain bench read chords on a drifting common mode.

## What we kept

| Device | Before | Now | Why |
|---|---|---|---|
| XMN3, XMN4 (vbn) | 80/1, nf 8 | 500/5, nf 10 | long for flicker, wide for a low vdsat, so Cgd stays small at the fold |
| XMN7, XMN8 (ctrl) | 40/1, nf 4 | 30/3, nf 2 | about a tenth of the fold current, so little flicker and little gate on ctrl |
| XMN5, XMN6 (cascodes) | 40/1 | 80/0.5, nf 8 | the fold pole clears the long sinks, and vdsat stays low at the 0.65 V end |
| bias XMN4, XMN8, XMN9, XMN12 | L = 1 | L = 5 | same length as the sinks they mirror |
| bias XMN5 | 1.45/2.5 | 1.0/2.5 | fold nodes near 0.31 V at tt, 0.36 V at slow_hot |

The stability bench now starts ctrl at vbn and converts for 64 clocks before it freezes a phase. From the operating point ctrl still moved 10 mV at fast_cold after 64 clocks, and 0.7 mV after 128. With the start at vbn it moves 0.5 mV to 1.8 mV after 64 clocks, and 96 clocks gave the same within 0.2 mV. The clocked gain bench settles for 1 us before its walk.

Results on the schematic, before the OTA was drawn (`signoff sim signoff/baceld.toml ota_gain settling stability noise`, the stability rows run again with the start at vbn):

| Row | tt | slow_cold | slow_hot | fast_cold | ff, 1.62 V, 85 C |
|---|---|---|---|---|---|
| ota1_noise, uV (15 at most) | 13.5 | 12.1 | 14.5 | 12.2 | |
| ota1_gain, dB (55 at least) | 59.4 | 60.3 | 56.8 | 61.0 | 56.7 |
| settling, % (1 at most) | 0.08 | 0.13 | 0.26 | 0.44 | 0.38 |
| stability, deg (60 at least) | 69.2 | 66.3 | 71.7 | 64.6 | |
| stability_control_hold, mV (2 at most) | 1.06 | 0.49 | 1.81 | 0.86 | |

The gain at the swing ends (56.8 dB) and the phase margin at fast_cold (64.6 deg) are under the 57 dB and 65 deg we aim for, and the noise keeps 0.5 uV of its limit at slow_hot. Each of these three moves against the others through the sinks' length and the fold level. The pair now carries about a third of the in-band noise power.

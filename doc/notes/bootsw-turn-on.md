# Bootstrapped switch: bottom-plate dip at turn-on

The first cut (M4 2 um, M7 4 um, boot capacitor 0.29 pF, fast enable inverter) pulled the boot capacitor's bottom plate to about -0.23 V for some 50 ps each time the switch turned on. M7 charges the switch gate from the top plate faster than M4 can hold the bottom plate, and the enable inverter turns M4 off before M11 conducts. M9 (gate at en) then saw vdd + 0.23 V across its gate.

We slowed the falling edge of enb (M1 0.42/0.5 um) so that M4 stays on until M11 conducts, widened M4 to 10 um, narrowed M7 to 3 um and raised the boot capacitor to 0.53 pF. The worst gate-source or gate-drain voltage in the cell is now vdd + 45 mV at tt and fast_cold and vdd + 75 mV at slow_cold, for tens of picoseconds at the edges. The steady-state boost is 0.88 vdd at tt and 0.92 vdd at slow_cold.

# ngspice time step at an enable edge

With a 20 ps maximum step, ngspice 45 stops a deck holding a bootstrapped switch at one of the enable edges with "timestep too small" (2.5e-23 s). Steps of 10, 25, 40 and 50 ps run, as do reltol=1e-4 or trtol=1. Removing any single device from the cell does not cure it, and the nodes are at rest just before the failure, so we take it for a breakpoint artefact of the simulator. The switch_ron bench keeps a 50 ps step.

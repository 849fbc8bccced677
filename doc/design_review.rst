Design review
=============

Findings R1 to R14 come from the review of the plan before design work, which worked each case by hand and reran
R1, R4 and R12 as short simulations. C1 comes from a second set of cases worked from the plan by reading, and was
then run on the transistor-level modulator. Every finding is kept with the test or run that now covers it. Rows of
``signoff/baceld.toml`` are named in the last column, so a finding that loses its cover shows in ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Regular-Vt switches passing 0.9 V barely conduct at ss, -40 C, 1.62 V (about 1 MOhm for a 4/0.15 um gate),
       so vcm, input, reference and adder switches stay open.
     - serious
     - No regular-Vt switch between 0.5 V and 1.2 V. Input switches of the first integrator are bootstrapped
       (``bootsw``), the others are lvt transmission gates (``tgate`` and the gates inside ``dac`` and ``adder``).
       Virtual-ground switches are NMOS at vcmi.
     - ``switch_settling`` (``switch_ron.settle_ns``, 7 ns at slow_cold and slow_hot); ``settling`` and ``dc_mean``
       at the slow corners
   * - R2
     - A PMOS input pair at 0.9 V has no headroom at slow_cold and 1.62 V.
     - serious
     - Input common mode vcmi of about 0.25 V from ``bias``, pfet_01v8_lvt input pair, left plates shorted in phase 2
       and each plate of Ci reset to its own level.
     - ``ota1_gain``, ``settling``, ``stability`` at all four corners, with the summing nodes at vcmi
   * - R3
     - The first integrator settled with 0.1 ns to spare, and missed with high capacitance and hot gm.
     - serious
     - gm of OTA1 of 2.1 mS or more at slow_hot, budgeted with the phase window, p2d lag and switch RC.
     - ``settling`` at all four corners
   * - R4
     - A register clocked by the bench clock can change the DAC code inside phase 2, which removes the excess delay
       (64.4 dB SQNR instead of 73.2 dB).
     - serious
     - The logic is clocked by p1, and the DAC has a code latch that is transparent in phase 1 only.
     - ``dac_code_in_phase2`` (``modulator.dac_phase2_changes``, must be 0)
   * - R5
     - The CI time budget counted only the whole-modulator run.
     - serious
     - Offsets are found by bisection inside one run, faults aim at short benches, and the README keeps a
       core-minute ledger of the CI run.
     - the ledger in the README, from the CI run
   * - R6
     - ``vlnggen`` reorders ports, so co-simulated buses can be bound to each other without an error.
     - serious
     - ``baceld_logic_cosim`` has one input vector and one output vector.
     - ``cosim_binding`` (``walking_one.mismatched_bits``, must be 0)
   * - R7
     - With the switches frozen, capacitor-only nodes have no DC path, so the operating point rails the outputs and
       the margin is taken on a dead amplifier.
     - serious
     - The stability bench takes node voltages from a settled transient and holds capacitor-only nodes through
       1 TOhm.
     - ``stability_operating_point`` (``stability.cm_op_error_mv``, 10 mV or less)
   * - R8
     - OTA1's hold phase has a higher feedback factor and was not measured.
     - serious
     - The stability figure is the lowest margin of both integrators in both phases.
     - ``stability``
   * - R9
     - The trim step follows I/gm of the input pair, so the range shrinks to about 0.6 of typical at slow_cold.
     - serious
     - Raw sigma of 4 mV or less, range of at least 4 sigma at slow_cold, largest step 2 mV or less.
     - ``residual_offset``, ``trim_step`` and ``trim_range``, 8 samples at four corners
   * - R10
     - The co-simulation bridge drops unknown inputs, so a metastable latch output reads as the previous decision.
     - minor
     - The benches sample qh and ql at each capture edge.
     - ``undecided_modulator`` and ``undecided_calibration`` (must be 0)
   * - R11
     - A DAC without delayed phases injects charge of opposite sign on both sides (about 0.25% FS of mean error).
     - minor
     - p1d and p2d on the ``dac`` cell.
     - ``dc_mean``; ``model_agreement`` once the model exists
   * - R12
     - With k2 = 0.25 a 0.9 FS tone drives x2' to 0.50 V differential.
     - minor
     - k2 = 0.2, adder weight 2.680, threshold 27.6 mV.
     - the model's state peaks at 0.9 FS, once the model exists (listed in ``signoff/pending``)
   * - R13
     - The thermal budget left out OTA noise, so SNDR is about 69 dB and not 70 dB.
     - minor
     - Budget corrected.
     - ``sndr``, once the model exists (listed in ``signoff/pending``)
   * - R14
     - A successive-approximation search leaves up to one whole step, not under 1 mV.
     - minor
     - Residual budget of one step, 2 mV or less.
     - ``residual_offset``
   * - C1
     - With the only whole-circuit input at +0.5 FS the quantizer input stays between -0.5 and +1.5 FS, so the -1
       level and the low comparator are never used. A dead dn branch or a wrong-signed kf level would pass every row.
     - serious
     - A second whole-modulator run at -0.5 FS. In the sign-off run it gave a mean error of 0.0061 % FS at tt,
       with 129 of the 256 measured codes at -1, and 0.0787 % FS at worst over the four corners.
     - ``dc_mean_negative`` (``modulator.mean_error_pct`` at vin = -0.5, every corner)

Departures from the plan
------------------------

The blocks, ports, phases and loop coefficients are those of the plan. The first cut departs from it in the
following details, none of which changes a block boundary or the timing table.

- The adder samples the input through lvt transmission gates, not bootstrapped switches. Its error lands in front of
  the quantizer, where it is shaped like quantization noise, and R1 is still met because no regular-Vt device passes
  a mid-rail node. The first integrator keeps its bootstrapped input switches.
- Both integrators use the same OTA cell, so OTA2 draws about 1.1 mW where the plan budgets 0.45 mW. The whole
  modulator draws 2.47 mW at tt in the ``modulator`` run, against the 6.5 mW limit.
- The delayed phases p1d and p2d lag their early phases by about 0.13 ns at tt. A gate-delay lag of 0.3 ns does not fit
  the 0.5 ns to 1.5 ns non-overlap window at both fast_cold and slow_cold (see the clock generator note).
- The calibration search takes one settling clock and seven votes for each of the five bits, so cal_done rises
  40 clocks after reset release.
- The integrator reset also shorts the two summing nodes to each other (see the settling note).

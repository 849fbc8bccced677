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
       1 TOhm, driven by a servo in the operating point only (see L6).
     - ``stability_operating_point`` (``stability.cm_op_error_mv``, 10 mV or less) and ``stability_control_hold``
       (``stability.ctrl_shift_mv``, 2 mV or less)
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

Review of the first circuit
---------------------------

The first circuit that converted at the four corners was read as netlists and benches, and its suspicious cases
were simulated one block at a time (findings L1 to L8). The plan's fixes for L1 to L3 were then read again by one
fresh reader, who found the faults P1 to P4 in them. The rows named below are in ``signoff/baceld.toml`` unless the
entry says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The adder kept sampling the live input and the states while cal was high, and the 8 kOhm calibration short
       could not hold the comparator inputs: at ss, -40 C, 1.62 V the search ended 8 and 13 codes away from the
       codes found on the quantizer alone.
     - serious
     - The adder has a cal input that stops its sampling gates, so its right plates keep the vcm of their phase-1
       reset and float in phase 2 with no charge arriving. The quantizer's own calibration short is removed (see
       Q1 below), so the comparators calibrate in the conditions in which they convert.
     - ``insitu_codes`` (``insitu.code_difference``, one code or less, three samples with +0.5, 0 and -0.5 FS at
       every corner)
   * - L2
     - OTA1 gain missed at ff, 1.62 V, 85 C (51.7 dB, settling 1.03 %), because vcmi came from a fixed current in a
       poly resistor and the input pair kept only 0.1 V above saturation.
     - serious
     - vcmi is made in ``bias`` from a replica fold node (sink and cascode at the OTA's density), a replica lvt
       pair device with its body at its source, and a diode-connected lvt NMOS as the margin, which falls about
       0.5 mV/K, so vcmi spans 0.15 V (slow_cold) to 0.43 V (ff, 1.62 V, 85 C). The OTA's NMOS cascodes moved to
       L = 1 um and its PMOS cascodes to W = 300 um.
     - ``ota1_gain`` and ``settling`` at the four corners, and the project rows ``ota1_gain_fast_hot`` and
       ``settling_fast_hot`` at ff, 1.62 V, 85 C
   * - L3
     - The summing-node common mode of integrator 1 had no anchor and settled 67 to 133 mV under vcmi.
     - serious
     - Every left plate of Cs1, Cd1 and Cs2 goes to vcm in phase 2, through two lvt gates a side in integrator 1
       (about 170 Ohm at slow_hot) and one gate of twice the old width a side in the DAC.
     - ``summing_cm`` (``modulator.summing_cm_offset_mv``, 25 mV or less at every corner)
   * - L4
     - ``ota_gain`` read its end slopes at +/-0.48 V, and a failed measure kept its old value.
     - serious
     - ``ota_gain`` walks the output from -0.51 V to +0.51 V in 10 mV steps, one a clock, through a servo on the
       input at the vcmi that the bias cell makes, with clocks from clockgen through 50 Ohm. The figure is the
       lowest chord over +/-0.5 V, and no figure is printed when a level was missed by more than 1 mV or fewer
       than 100 chords fell in range.
     - ``ota1_gain``
   * - L5
     - ``trim_step`` was the average step, so a residual of 1.4 average steps at slow_hot went unexplained.
     - serious
     - The calibration bench prints the largest local step (the major carry and the step next to the code found).
       The residual came from the search: it ran with the inputs held stiff by the calibration short, while the
       comparators convert with their inputs floating on the adder's plates, so the code found was biased. With
       the short removed, 59 of the 64 comparator trims of the sign-off run left a residual within the step from
       the code found to the next one up. In the other five the search stopped one code low, at up to 1.5 such
       steps (1.77 mV at worst), because its decisions at zero input still sit about 0.5 mV from the trip points
       that the bisection reads. That part is not found yet.
     - ``trim_step`` and ``residual_offset``
   * - L6
     - The stability bench modelled the IP's switches as ideal and its loads by hand.
     - serious
     - The loops are built from the integrator networks, both OTAs, the DAC, integrator 2 and the adder, with
       clocks from clockgen driven through 50 Ohm, and each phase is frozen by holding clk. Capacitor-only nodes
       are held through 1 TOhm by a bench servo that acts in the operating point only, and ctrl is set where the
       output common mode equals the transient's. The rebuilt bench showed integrator 2 at 65.9 degrees at
       fast_cold after the OTA changes for L2, so integrator 2 now carries 0.25 pF more a side on its outputs.
     - ``stability``, ``cm_stability``, ``stability_operating_point``, ``stability_control_hold``
   * - L7
     - The arithmetic that made the figures had no tests, so reading each code at the p1 edge halved the mean error
       unseen.
     - serious
     - Sample instants, windows, % FS, clock counts, power, worst-of picks and the trim figures are functions of
       ``baceld/measure.py``, tested on known answers (a half-period shift of the sample instant fails), unequal
       values in both orders, and missing or garbled records.
     - ``make test``
   * - L8
     - A whole-modulator run took 20.5 core-minutes.
     - minor
     - Only the vectors the post script reads are saved, the run uses trapezoidal integration with KLU, and
       xtrtol = 7 keeps ngspice from cutting trtol to 1 for the co-simulated logic. The tt run went from 20.5 to
       8.6 core-minutes and the mean moved by 0.006 % FS (see the run-time note).
     - the README ledger, from the CI run
   * - P1
     - The first vcmi law had the wrong sign and would have put vcmi near 1 V.
     - serious
     - vcmi follows the fold level less the replica pair's gate-source voltage plus the diode margin, which
       keeps it between 0.15 V and 0.43 V.
     - ``ota1_gain`` at the corners and ``ota1_gain_fast_hot``; ``switch_settling``
   * - P2
     - A 0.1 V margin above saturation is where L2 failed.
     - serious
     - The pair keeps 0.33 V to 0.56 V above saturation. A fixed margin cannot fit both the 0.1 V floor of vcmi at
       slow_cold and the settling of the NMOS virtual-ground switches at slow_hot, so it falls with temperature.
       A -25 to -100 mV shift of the input common mode at ff, 1.62 V, 85 C gave 57.6 to 56.8 dB.
     - ``ota1_gain`` and ``ota1_gain_fast_hot``
   * - P3
     - The new vcm switches sit in the phase-2 settling loop.
     - serious
     - 170 Ohm a side at slow_hot in integrator 1, with P and N meeting vcm at the cell's one vcm port.
     - ``settling`` at the corners and ``settling_fast_hot``
   * - P4
     - Reading the residual in full modulator conditions would cost about 5 core-minutes a run.
     - serious
     - The in-situ codes have a bench of their own (``insitu``). The calibration bench reads trip points behind a
       copy of the adder's output (its right-plate reset and 0.36 pF a side, left plates stepped on p2d, up and dn
       at zero), each trial after one decision of each sign, in one transient that stops in phase 1 to change its
       sources, so no trial pays for an operating point.
     - ``residual_offset``; the ledger

Review of the calibration change
--------------------------------

Fixing L1 and L5 took the calibration short out of the quantizer and gave the adder a cal input, which changes
the plan's block table. The change was read by a fresh reader with only the specification and the plan. Its
report broke off after the first finding (Q1), which was fixed, and the fixed change was read again by a second
fresh reader (Q2 to Q6).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - With the sampling gates off and the left-plate shorts on p2d alone, the left plates float in phase 1, so each
       reset of the right plates leaves the opposite differential on them and the next short returns about 0.7 of
       it: a decision is carried into the following cycles and a static error is amplified about 3.6 times, in
       calibration only.
     - serious
     - The left-plate shorts close on p2d OR cal, so while cal is high the P and N left plates of every branch stay
       equal in both phases.
     - ``insitu_codes``; at slow_cold it went from 4 codes to 1 with this fix (``signoff sim signoff/baceld.toml
       insitu --corner slow_cold``, three samples)
   * - Q2
     - ``make cal-mc`` is specified as releasing reset "with the quantizer inputs shorted", and the only short is
       gone. Trip points read at the bench source would also need the divider from source to comparator.
     - serious
     - In the calibration bench the comparator inputs sit on a copy of the adder's output whose left plates
       sample one and the same level during the search and are shorted in phase 2, with the right plates reset to
       vcm in phase 1, so the inputs see zero differential, which is what the short gave. Trip points are read
       at the comparator inputs themselves (yhp - yhn and ylp - yln, 0.5 ns ahead of the pc edge), so no divider
       enters. The copy is built from the kit's MIM capacitors and transistors and clocked by clockgen.
     - ``residual_offset``, ``raw_offset``, ``trim_step``, ``trim_range``
   * - Q3
     - During calibration the shorted left-plate pairs of the input, x1', x2' and threshold branches float at a
       level set by history. At start-up they may sit near 0 V, so when cal falls the x1' branches pull about
       0.26 pC from OTA1's output for one cycle, and the common-mode charge of the reset edge sees a smaller
       capacitance than in conversion (under 0.1 mV of offset).
     - minor
     - No fix. The pull is a one-cycle transient inside the 32 settling clocks that the mean skips, and the
       offset shift is within the residual's margin.
     - ``dc_mean``, ``dc_mean_negative``, ``summing_cm``, ``insitu_codes``
   * - Q4
     - The NOR and inverter on the shorts delay charge redistribution by about 0.3 to 0.5 ns at slow_cold, out of
       the 2 ns before pc.
     - minor
     - No fix. Redistribution through the lvt shorts settles in well under the 1.5 ns left.
     - ``dc_mean`` at slow_cold; ``clock_nonoverlap_min``
   * - Q5
     - The trim window is narrow: the step grows from tt to slow_hot while the range shrinks at slow_cold.
     - minor
     - The trim units were sized on the extracted quantizer, where the wiring on dp and dn halves the step seen on
       the schematic. Three widths were run and none met both project rows, which stay open in signoff/pending
       (see the trim width note). The residual offset keeps more than 1.2 mV to its limit.
     - ``trim_step`` and ``trim_range`` on the extracted quantizer, eight samples at four corners
   * - Q6
     - The plan's block table and calibration text still describe the short and the old ports.
     - minor
     - The project's README and this table carry the new ports and the reason. The plan itself is not the
       project's to edit.
     - this table

Review of the drawn quantizer and the model
-------------------------------------------

The landed design was read again as netlists, decks and code, one reader on the circuits and one on the model and
its measurement code, each simulating its suspicions one block at a time. The plan's sections on calibration,
budgets and the drawn OTA were revised from its findings, and the project's fixes are below.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - N1
     - OTA1's flicker noise, 93 % of it from the NMOS current sinks, gave 35.7 uV in band at the input at tt, and
       the model divided the frozen-phase total by the oversampling ratio, so SNDR was about 0.8 dB optimistic.
     - serious
     - Sinks at L = 5 um and a low vdsat (500/5 um), CMFB sinks at a tenth of the fold current (30/3 um), NMOS
       cascodes at 80/0.5 um so the fold pole clears the long sinks, and the bias cell's vbn devices at the same
       length (see the OTA flicker note). The model adds OTA1's in-band noise as .noise gives it over 100 Hz to
       250 kHz, flicker included, as a term of its own.
     - ``ota1_noise`` (``noise.ota_inband_noise_uv``, 15 uV at most, four corners); ``ota1_noise_fast_hot``
       (ff, 1.62 V, 85 C, 15.02 uV in the crossing run, listed in signoff/pending); ``sndr``
   * - N2
     - The noise deck read phase 2 across Ci1, 26 % above the charge that leaves Cs1 and Cd1.
     - moderate
     - The deck reads the charge across Cs1 and Cd1, splits it at the band edge, and has the input's 100 Ohm
       source resistors and 50 Ohm on clk and rst.
     - ``ota1_noise``; ``sndr``
   * - N3
     - SNDR from one noise seed carried about 1.3 dB of scatter.
     - moderate
     - The sndr figure is the lowest of seeds 1 to 4, each printed.
     - ``sndr``
   * - N4
     - The trim rows missed through the units' mismatch and the balance point, not their width.
     - serious for the project's rows
     - Complementary arrays of nfet_01v8_lvt units (0.46/0.15 um) on dn and dp, each bit driving one side and its
       inverse the other, so the trim is linear and balanced at 15.5 (see the trim units note, attempt 1).
     - ``trim_step``, ``trim_range``, ``residual_offset`` on the extracted quantizer, eight samples at four
       corners
   * - M1
     - A non-delaying second integrator, kf times 1.5, no input feed-in and a threshold times 1.4 each passed the
       model's tests.
     - serious
     - The tests compare the model code for code with the difference equations written again in the test, at
       0.5 and 0.9 FS with exact ratios, with the state peaks and 73.20 +- 0.1 dB at bin 61 of 16384. Each slip,
       applied once to a copy of the model, failed the same nine tests: the code-for-code comparison (four
       cases), the state peaks (two), the SQNR known answer, and the sndr bench's ideal-loop and level-sweep tests.
     - ``make test`` (tests/test_model.py, tests/test_benches.py)
   * - M2
     - baceld/blocks.py had no tests, so a trip point multiplied by the adder attenuation passed.
     - moderate
     - Each reader takes log text and has known-answer tests, a garbled log included.
     - ``make test`` (tests/test_blocks.py)
   * - M3
     - The model's range was twice the OTA's, with the transfer extrapolated at 60 dB to +-1 V.
     - minor
     - SWING is 0.5 V. ota_gain walks the output to +-0.71 V, and the model stops each integrator at the ends of
       the measured transfer.
     - ``sndr``; ``make test``
   * - M4
     - The sndr bench printed the SQNR of another NTF, read_record took any number, sndr_db any length, and a
       record error in the level sweep became a NaN.
     - minor
     - The bench prints the ideal model's own run at the same tone (69.08 dB), read_record takes only -1, 0 and
       +1, sndr_db checks the length, and a record error fails the bench.
     - ``make test``
   * - M5
     - model_agreement sees only one DC mean, which stays within 0.11 % FS for faults that cost 10 to 25 dB.
     - serious
     - The modulator bench prints the rms and peak of x1 and x2 from the transistors and from the model at the
       same input. The x1 peak at 0.5 FS rides on a limit cycle and carries most of the difference (see the
       model reference note).
     - ``state_agreement`` (``modulator.state_error_pct``, 25 % at most, four corners)
   * - K1
     - CI took 195 to 242 core-minutes and 110 of its 120 minutes on 2 cores, mostly in the calibration benches.
     - serious
     - The model's block simulations run only where a row reads them (the -0.5 FS runs skip them), the trim
       search and bisection were shortened, and the OTA configuration was added. The calibration runs still take
       about 1.9 core-minutes against the 1.5 aimed at, so the item stays open in signoff/pending.
     - the README's ledger, from two clean-clone runs side by side, one held to six cores and one to two
   * - S1
     - rst_n released 0.5 us after the supply ramp found vcmi near 0.8 V at slow_cold (mean error 0.442 % FS).
     - serious
     - 80 uA into vbn, vcmi follower at 33 uA, 2 us reset hold in the datasheet.
     - ``vcmi_startup``, every corner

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
- The model takes one OTA transfer, from the OTA gain bench, for both integrators, because both use the same cell at
  the same bias and a DC transfer does not depend on a capacitive load. The second integrator's settling is not
  modelled, since only the first integrator has a settling bench.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second review of the plan
against the specification added cases C1 and C2. Nothing in either review was
simulated; the last column names the bench or run that now covers each case.

The first circuit was then reviewed as built (F1 to F4), from its netlists,
benches and the first integrator's step at ss_hot, and the plan for the
layout, the model and the logic flow was reviewed before that work (D1 to D5).

.. list-table::
   :header-rows: 1
   :widths: 6 10 38 30 26

   * - Id
     - Severity
     - Failing case
     - Fix, or reason for none
     - Covered by
   * - R1
     - serious
     - Two 700 ohm switches in series with the 1 pF sampling capacitor add a
       1.4 ns pole beside the OTA's 1.3 ns, so a full-scale step of the first
       integrator needs 14.5 to 16 ns at ss_hot against 12 ns.
     - Switch budget as R_on Cs: bottom plate at most 150 ohm and top plate at
       most 250 ohm at ss_hot, OTA time constant at most 1.0 ns, phi2d at most
       0.5 ns after phi2, settling timed from the rising edge of phi2.
     - ``int1_settle`` at every corner, with the clock generator, the real
       switches, the 10 ohm reference source and the second integrator as
       load. ss_hot is the crossing of slow devices, 85 C, 2.97 V and cap wcs.
   * - R2
     - serious
     - The ladder DAC error passes the cancellation as
       -4 z^-1 (1 - z^-1)^3 ED. At the locked 0.2 LSB it alone brings the
       dynamic range down to 74.7 dB, so the 78 dB stretch row fails.
     - The ladder is designed for 0.05 LSB. The locked 0.2 LSB stays.
     - ``ladder`` bench, 30 mismatch samples, each held to the 0.05 LSB design
       target by the configuration's own row ``ladder_inl_design``, beside the
       locked 0.2 LSB row.
       ``model_dr`` takes each sample's ladder levels from the ladder bench's
       deck, so the DAC error term is in every dynamic-range figure.
   * - R3
     - serious
     - The CPU budget ignored samples and faults and came to 33 to 60 minutes
       on 8 cores.
     - CPU table counted by runs, ladder samples at tt only, faults on short
       benches.
     - CPU time of each bench and CI's wall time in the README, from the run
       that made them.
   * - R4
     - minor
     - The supply current items added to 12.2 mA, not the 11 mA stated.
     - Totals corrected to 14 mA and 46 mW with the larger first OTA.
     - ``modulator.power_mw``.
   * - R5
     - minor
     - With REFP and the inputs at full value while AVDD ramps, the PMOS
       switch on REFP forward-biases its well and about 145 mA flows through
       the 10 ohm source for over 40 ns.
     - REFP, REFN, INP, INN, IBIAS and CLK ramp with AVDD. Start-up counts from
       the end of the ramp and power is averaged after start-up.
     - ``modulator`` bench from power-up, its ``startup`` row, and the peak
       reference current ``iref_peak_ma`` that it prints.
   * - R6
     - note
     - 0.5 mA of ladder and VCM current through 2 x 10 ohm shifts a 0.5 V
       decoded mean by 0.25 %FS, half of the conversion limit.
     - Ladder and VCM divider draw at most 0.25 mA (0.12 %FS). The model is to
       carry the same drop.
     - The own row ``reference_current`` holds the ladder bench's DC
       current of the ladder and VCM divider to 250 uA at every corner (see
       F2). ``modulator`` and ``agreement`` print the whole reference current
       ``iref_ma``, switched-capacitor charge included. The model carries the
       drop from the ladder and VCM divider's DC current and an estimate of the
       DAC charge, so that ``model_agreement`` does not absorb it.
   * - C1
     - serious
     - A DC decoded mean cannot see stages 2 and 3. If Y2 or its cancellation
       were wrong, the (1 - z^-1)^2 and (1 - z^-1)^3 paths add nothing to a
       mean, so every conversion row passes while the converter is only a
       second-order single-bit loop (about 49 dB instead of 72 dB).
     - A transistor run with an in-band sine, decoded by cancel.sv, whose
       SNDR must exceed what Y1 alone can reach (about 43 dB at -6 dBFS).
     - The ``sine`` bench runs the whole modulator for 288 cycles with a
       558 kHz sine at -6 dBFS, decodes it through cancel.sv, and fits the
       sine to the sinc^5 filtered DOUT. The configuration's own row
       ``transistor_sine_residual`` holds the sine power over the fit's
       residual to at least 66 dB. This is not the in-band SNDR (see F1). On
       ideal streams the method gives about 85 dB for the whole cascade, 45 to
       48 dB for stage one alone and 60 to 63 dB with the second stream a cycle
       late. The unit tests hold these cases.
   * - C2
     - serious
     - Timing settle_ns against the value held at the end of a normal phase 2
       passes an integrator that has not settled, because that value is
       itself 0.3 percent short; a phase 2 shorter than 12 ns would pass any
       OTA.
     - The final value comes from the same step with CLK held in phase 2 for
       70 ns, settle_ns is timed against it, and the normal phase-2 window is
       printed and held to at least 12 ns by the own row ``phase2_window``.
     - ``int1_settle`` (``settle_ns``, ``phi2_window_ns``).
   * - F1
     - minor
     - The sine bench's 86.2 dB was named an SNDR, but it is the sine power
       over the residual of a sinc^5-filtered fit. The filter takes up to
       20 dB off the shaped noise near the band edge, and a 256-word record is
       too short for an FFT to resolve the band.
     - The figure is ``residual_db`` and the row ``transistor_sine_residual``.
       It is kept as the detector of broken stages that it is. The in-band
       SNDR comes from the model's FFT.
     - ``sine`` bench, and the unit tests of the sine fit on ideal streams.
   * - F2
     - minor
     - The ladder and VCM divider drew 0.29 mA from the reference at tt and
       0.34 mA at ff_cold against 0.25 mA. Through the 10 ohm sources that is
       a 0.5 percent gain error, nearly all of the 0.13 to 0.19 %FS
       conversion error.
     - Ladder units 110 um long instead of 56 um. The ladder and the divider
       now draw 162 uA DC at tt and 195 uA at ff_cold.
     - Own row ``reference_current`` on the ladder bench at every corner, and
       ``iref_ma`` of the modulator bench.
   * - F3
     - minor
     - After the supply ramp every output common mode overshot to about
       3.1 V near 140 ns at tt and pulled VCM to 2.1 V.
     - ``vbn`` lagged ``vbp`` at power-up, so the PMOS sources were on before
       the NMOS sinks. A small device now pulls ``vbn`` up from ``ibias``
       during the ramp and is off in operation. In the CI run at 35d42d1 the
       peak is 2.28 to 2.53 V over the four corners, VCM's 1.80 to 1.86 V,
       and start-up takes 2 to 7 cycles. Outputs and VCM stay inside the
       supplies, so no junction is forward-biased.
     - ``modulator`` prints ``output_cm_peak_v``, ``output_cm_low_v`` and
       ``vcm_peak_v``, and its ``startup`` row.
   * - F4
     - note
     - ``int1_settle`` gave 10.27 ns at ss_hot on the schematic, 1.7 ns short
       of the limit before any layout. Phase 2 began with a 0.8 V wrong-way
       kick and about 5 ns of slewing.
     - The slewing was set by the 0.2 mA output branches of ota12. They now
       run 0.4 mA, with 1.0 mA PMOS sources. In the CI run at 35d42d1 the
       step settles in 9.00 ns at ss_hot on the C-only extraction (3 ns of
       margin), and the gain is 65.2 dB.
     - ``int1_settle`` on the C-only extraction of the drawn first integrator
       at every corner, with at least 1 ns of margin.
   * - D1
     - serious
     - The circuit slip first meant to move the model (one Ci1 unit removed
       from integrator1.spice) changes nothing once the first integrator is
       drawn, because the models configuration simulates the extraction of the
       unchanged GDS and runs no LVS.
     - The slip sits in integrator2, which stays schematic. Its x1 capacitors
       are drawn at the size of the 0.25 pF Y1 unit, so g2 is half its value
       and the first stage's error leaks through (1 - z^-1)^2. On the ideal
       model the dynamic range falls from 84.6 dB to 53.3 dB (59.3 dB with g2
       25 percent low), which ``tests/test_model.py`` holds.
     - The fault ``int2_x1_capacitor``, failing the own row
       ``model_dr_typical`` (``model_dr`` at tt with no samples).
   * - D2
     - serious
     - ``model_dr`` at 2 minutes a run does not hold if its parameter decks
       are like ``int1_settle``: four 590 ns warm-ups, nine comparator
       searches and four gain sweeps come to about 8.5 minutes a set, and
       twenty sample runs would take CI to about an hour.
     - Parameter decks that start from an operating point held by DC servos
       and run two or three cycles. One set was timed at ss_cold before the
       budget was set, and the model-moving fault aims at a single tt run.
     - The run-time table in the README, from the CI run.
   * - D3
     - serious
     - ``agreement`` could not get typical block parameters: a deck with a
       post script gets no corner header, benches share no results, and
       ``model_dr`` has no nominal tt run.
     - ``agreement`` is a command bench. It runs the whole-modulator deck at
       +0.5 V DC, the parameter decks beside it, and the model at tt over the
       same 32 + 256 cycles.
     - ``model_agreement`` and ``conversion_typical``, both from the one
       ``agreement`` run.
   * - D4
     - minor
     - The first integrator's own configuration would list integrator1,
       tgate, ota12 and cmfb, but its gain bench also instantiates the bias
       block, so ngspice stops on an unknown subcircuit.
     - tgate, ota12 and cmfb are listed there with no layout. The bias block
       and the VCM divider, which only the bench uses, are included by the
       gain bench itself, because a listed cell with no layout fails the row
       ("has no layout yet").
     - ``ota1_dc_gain`` in the first integrator's configuration.
   * - D5
     - minor
     - A layout fault that swaps two input-pair fingers keeps every net, so
       LVS matches and no figure moves. A patch to the layout script alone
       leaves the GDS built earlier in place.
     - The layout fault leaves one unit of Ci1 off its net, which LVS sees as
       3 pF against 4 pF, and its entry rebuilds the GDS with ``make layout``.
     - The layout fault in the first integrator's configuration, failing
       ``lvs``.

Design review
=============

The plan was reviewed before design work by reviewers who had no part in it
and who worked concrete cases through it by hand. A second review of the plan
against the specification added cases C1 and C2. Nothing in either review was
simulated; the last column names the bench or run that now covers each case.

The first circuit was then reviewed as built (F1 to F4), from its netlists,
benches and the first integrator's step at ss_hot, and the plan for the
layout, the model and the logic flow was reviewed before that work (D1 to D5).

The signed-off design was reviewed again as built (G1 to G11). Besides reading
the circuits, the layout script, the extraction, the model and its decks, that
review ran a model of the cascade written apart from ours on our parameter
files, the first OTA's operating points and .noise, an edge-of-swing step and
a reference-first power-up of the extracted first integrator, and the
README's commands on a clean clone. The plan for redesigning and drawing stage
one and for the modes was then reviewed by hand (E1 to E8). E4 is taken up
with the comparator's drawing and the modes, and E8 with the modes.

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
     - A model-moving fault failing the own row ``model_dr_typical``
       (``model_dr`` at tt with no samples). It now sits in integrator3 as
       ``int3_y2_unit`` (see E3).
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
   * - G1
     - serious
     - The phase-margin rows never saw the drawn block. ``loop_gain`` draws
       the first integrator's phase-2 network by hand with the 30 and 50 fF
       wire estimates, while the README gave its source as the extraction.
       Adding the extracted capacitances by hand moved the margin from 77.15
       to 77.28 deg at ff_cold, so the loop itself was stable.
     - The Source column says what ``loop_gain`` simulates. The first
       integrator gets its own phase-margin bench on its extraction.
     - ``int1_loop`` and the own row ``int1_phase_margin`` at every corner.
   * - G2
     - serious
     - Noise, not quantization, sets the dynamic range. The first integrator's
       noise was 2.8 times its kT/C against 1.5 planned, because ota12's PMOS
       sources at gm/Id about 7 and its NMOS sinks added about 2.8 times the
       input pair's noise, and the second integrator's noise, as large as the
       quantization noise, was not in the plan. DR was 77.8 dB at ss_hot
       sample 2.
     - The first OTA redesigned for noise within its headroom, and the second
       integrator's capacitors doubled on one 0.5 pF unit. Target: 79 dB at
       every corner and sample.
     - ``model_dr`` and the own row ``dynamic_range_margin``, five samples at
       the four corners.
   * - G3
     - serious
     - With REFP held at 2.15 V while AVDD ramps from 0, REFP sourced 52 mA
       into the wells of the first integrator's PMOS switches. The datasheet
       gave no sequencing rule or absolute maximum ratings.
     - Absolute maximum ratings and the rule that REFP, REFN, INP, INN and
       IBIAS stay below AVDD + 0.3 V in the datasheet.
     - ``make sequencing`` (benches/sequencing.sp), which holds the pins at
       full value while AVDD ramps and prints the peak current of each. Its
       figures are in the datasheet; it is not a row.
   * - G4
     - serious
     - The first integrator's outputs were interior pins between the array
       and the OTA, boxed in by the virtual-ground buses, so x1 could not
       reach the second integrator without crossing vgp or vgn. The bus stack
       was not mirrored (vgp 44.3 against vgn 40.6 fF to VSS, outn to vgn
       3.6 against outp to vgp 0.4 fF).
     - Redrawn: the outputs run up through the array to collectors between
       VSS shields and leave as a pair at the top edge; the plate buses are
       stacked VSS, outp, vgn, vgp, outn, VSS, every drop and riser crossing
       the same buses as its twin's.
     - The capacitance table in the README, from the C-only extraction of
       the CI run, with each pair within 5 percent of its twin.
   * - G5
     - serious
     - About 2 mA a rail ran on two 0.4 um Metal4 trunks, a 1.0 um Metal3 pin
       strip and single vias, about 2 to 2.5 mA/um, over the 2 mA/um that the
       process specification allows the thin metals.
     - Two supply trunks a rail of 1.4 um Metal4 and Metal5 in parallel,
       joined by via arrays, taken straight down to the supply bus lines,
       which are 3 um wide. The limits are those of the SG13G2 Process
       Specification, section 2.15, Maximum Current Densities.
     - The layout script's rail sizes and DRC of the drawn block.
   * - G6
     - minor
     - ``int1_settle`` stepped only from -0.25 to +0.25 V. From +0.46 to
       +0.96 V the extracted block took 9.55 ns at ss_hot against 9.00 ns.
     - ``settle_ns`` is the worse of a mid-scale step and a step that ends
       near +1 V.
     - ``int1_settle`` at every corner.
   * - G7
     - minor
     - Cs1's units sat in the outer columns with no outer dummy, and within a
       half the Cs and Ci centroids were 87.5 um apart, while the README
       called the array common centroid.
     - An outer dummy unit beside each Cs1 unit. The README and datasheet
       describe the centroids as drawn.
     - LVS and DRC of the drawn block.
   * - G8
     - minor
     - Magic extracts every finger as its own device, so the first
       integrator's 40 devices became 354 and an ``int1_settle`` run took 242 s
       against 102 s with the fingers merged, which moved ``settle_ns`` from
       6.32 to 6.55 ns for a reason not then found.
     - CPU held to 180 minutes before and after each block is drawn. A merged
       extraction only once every figure of the block's benches agrees with
       Magic's netlist within 1 percent.
     - The README's run-time table, from the clean-clone CI run.
   * - G9
     - minor
     - On a clean clone ``make demo`` stopped at once for want of the GDS, and
       once built it ran 16 minutes with no word of its length. ``make test``
       was in no document, ``make sim`` started every sample of a sampled
       bench at once, and the README said that plots.py installs matplotlib.
     - ``make demo`` builds the layout and says how long it takes first; a
       quick start in the README with the demo and the tests; ``make sim``
       takes SAMPLES and CORES; the README says what plots.py needs.
     - ``make demo`` on a clean clone.
   * - G10
     - note
     - DR is referred to full scale, as in the reference design. Referred to
       the peak of the SNDR curve it is about 76.5 dB at tt.
     - The datasheet gives both.
     - ``make sndr-curve``.
   * - G11
     - note
     - The noise estimate counted the phase-2 switch noise twice (about
       0.3 dB pessimistic) and left out the noise below 100 kHz, flicker
       about 2e-10 V^2 (about 0.15 dB optimistic).
     - The switch noise is counted once, .noise is integrated from the band's
       lower edge, and the in-band flicker is added in band.
     - ``model_dr``'s parameter decks, which print each integrator's noise.
   * - E1
     - serious
     - Every OTA takes its bias lines from one block at densities that ota34
       shares and the vcmfb replica copies. Moving ota12's sources to a lower
       gm/Id with vbp unchanged starves them; moving vbp overdrives ota34.
     - The bias block changes with the OTA.
     - ``loop_gain``, ``int1_gain``, ``int1_settle`` and the modulator bench at
       every corner after the change.
   * - E2
     - serious
     - The noise target rested on the double count, and 1.8 times kT/C at face
       value needs PMOS sources near gm/Id 3, which the 0.77 V left at the top
       of the swing at 2.97 V does not allow.
     - Noise counted once first; then the OTA's own term cut where there is
       headroom, in the sinks and the input pair's gm.
     - The parameter decks' noise figures at every corner, and
       ``dynamic_range_margin``.
   * - E3
     - serious
     - The model-moving fault sat in integrator2, which is to be drawn, and the
       layout fault's patch would not apply to a redrawn first integrator.
     - The model-moving slip moves into integrator3, which stays schematic,
       confirmed on the ideal model first; the layout fault is written again
       against the redrawn script.
     - The two fault entries.
   * - E4
     - serious
     - Power-down cannot reach 10 uA without changes to the comparator (its
       resistor-biased preamplifiers and its SR latch), the bias block's
       IBIAS path, and the ladder and VCM divider.
     - Taken up with the comparator's drawing and the modes.
     - Not built yet.
   * - E5
     - serious
     - CPU was already near its budget (187 CPU minutes at db50a2d), and the
       next drawn blocks, the edge step and the modes would add to it.
     - A merged extraction qualified on the first integrator before more is
       drawn, and mode rows on short benches.
     - The README's run-time table from the clean-clone CI run.
   * - E6
     - minor
     - Doubling the second integrator's capacitors needs top-plate switches
       about 1.5 times wider, which loads the phases and the Y1 DAC drivers.
     - phi2d within 0.5 ns of phi2 and a 12 ns phase 2 rechecked.
     - ``int1_settle``'s ``phi2_window_ns`` (own row ``phase2_window``).
   * - E7
     - minor
     - The cancellation match g1 g2 g3 = g3''/2 also rests on the third
       integrator's tuned plates, the second integrator's CMFB capacitors do
       not double, and block_params.py kept its own capacitor tables.
     - Integrator3 on one unit capacitor too; the tables follow the circuit.
     - ``model_dr``'s parameter figures.
   * - E8
     - minor
     - Quarter-rate power comes to 8.9 to 10.8 mW, since about 1.6 mW does
       not scale, and the bias block's reference leg at full current loses
       saturation at a quarter.
     - Taken up with the modes.
     - Not built yet.

Design notes
============

Each design failure met so far, with its cause and the fix. Blocks come first,
then benches and simulation.

OTAs, CMFB and bias
-------------------

vbn floating
   ``ibias`` and ``vbn`` had been drawn as one net in the bias block, but they
   are separate ports, so ``vbn`` sat at 0.08 V and the tails were off.
   ``vbn`` now comes from its own diode-connected leg.

OTA gain of 55 dB
   The PMOS sources of the folded cascode sat 6 mV from the edge of
   saturation. HV PMOS devices need about twice the model's reported
   saturation voltage across them before their output resistance is good. A
   lower ``vbpc``, L = 0.6 um, 1.25 uA/um and 0.2 mA in the cascodes gave
   73.5 dB at tt.

False operating point at ss_hot
   With 1 Gohm DC paths around the OTA, leakage at 85 C gave a bogus operating
   point with the outputs at 0.46 V and 1.55 V. The DC paths of the gain and
   loop benches are 100 Mohm.

Slow common-mode start-up
   The 20 uA ``vbn`` leg charged several pF of OTA gates slowly, and the CMFB
   refresh kicked the high-impedance ``vcmfb`` node. A 60 uA ``vbn`` leg, a
   larger replica and 1 pF on ``vcmfb`` brought start-up from 13.5 to 11.4
   cycles on the OTA bench.

First integrator slewing for 5 ns
   At ss_hot the first integrator took 10.27 ns to settle a full-scale step,
   which left 1.7 ns for the layout. When the DAC switched, the virtual
   grounds jumped by 0.83 V differential and the output kicked 0.8 V the
   wrong way through Ci1. The input pair then steered fully and the outputs
   slewed for about 5 ns before linear settling began. A falling output of
   the folded cascode slews at its sink current, which was only 0.2 mA.
   Raising the tail and the PMOS sources instead (2.0 mA and 1.2 mA) gave
   8.55 ns but a phase margin of 61.9 degrees at ff_cold. The output branches
   now run 0.4 mA with 1.0 mA sources, which gave 8.64 ns at ss_hot, 77.2
   degrees at ff_cold and 65.2 dB of gain at ss_hot on the schematic, for
   0.4 mA more in each ota12. The bias block's half-scale replica follows.

Output common mode overshoot after the ramp
   All four output common modes rose to about 3.1 V near 140 ns at tt and
   pulled VCM up to 2.1 V through the top-plate and CMFB switches. ``vbn`` is
   made by a leg that only starts once ``vbp`` is down, and it charges the
   tail and sink gates of every OTA, so for about 50 ns the PMOS sources ran
   with the NMOS sinks off. A 1u/2u device from AVDD to ``vbn``, gated by
   ``ibias``, now charges ``vbn`` while ``ibias`` is high during the ramp. It
   is off in operation because ``ibias`` and ``vbn`` sit on diodes of the same
   current density and length. On 320 ns runs at tt the peak output common
   mode fell from 3.15 V to 2.23 V and VCM's peak from 2.07 V to 1.71 V. A
   4u/1u device overcorrected and pulled every output to 0 V during the ramp.

ota34 too slow
   At half the width of ota12, integrator 3 needed 10.5 ns to reach 0.5
   percent. ota34 is now ota12 at 0.9 of its width.

First integrator noise
   The noise estimate took the whole phase-2 .noise at each virtual ground
   and added 4kT/C of both phases, so the phase-2 switches stood twice, and it
   started at 100 kHz, leaving the in-band flicker out. The parameter deck now
   writes .noise's summary by device, and block_params.py takes out every
   source in the sampling capacitors' phase-2 loop (top- and bottom-plate
   switches, DAC switches, the capacitors' series resistance, the bench's
   reference and VCM sources), so the switches stand once, in 4kT/C. The
   script fails if the parts do not add up to ngspice's total within
   1 percent. Both runs start at 1.09 kHz, the spectrum's first bin, and the
   in-band flicker is a parameter of its own that the model adds at OSR times
   its power. On the old OTA at ss_hot the first integrator went from 65.9 to
   61.4 uV a cycle and DR from 77.61 to 78.62 dB.

   At the old OTA the PMOS sources gave 95 uV each of the virtual ground's
   201.5 uV, the PMOS cascodes 59, the input pair 57, the sinks 45 and 36 and
   the NMOS cascodes 38. The sources went to gm/Id 4.2 (the most that the
   0.77 V at the top of the swing allows), the sinks to gm/Id 3.9 at L 2u on
   their spare 0.64 V, and the pair to gm/Id 11. Each attempt at ss_hot, from
   schematic runs (the first integrator's noise a cycle, its least gain over
   +-1 V at three output common modes, its settling, the first OTA's phase
   margin at ff_cold and the model's DR):

   ======  ==============================  =======  =======  =======  =======  =======
   Run     Change                          Noise    Gain     Settle   PM       DR
                                           (uV)     (dB)     (ns)     (deg)    (dB)
   ======  ==============================  =======  =======  =======  =======  =======
   recnt   old OTA, counted once           61.4     65.18    -        -        78.62
   a1      pair 240u/0.6, sources gm/Id    51.1     64.98    7.64     -        79.99
           4.7, long sinks
   a2      sources 256u, gm/Id 4.2         50.6     -        -        -        -
   a3      pair 480u/0.6                   47.5     65.45    7.10     -        -
   a4      pair 640u/0.6                   46.5     66.02    6.89     64.6     79.86
   a5      pair 640u/0.8                   46.5     -        -        66.6     -
   a6      pair 640u/1.0                   46.5     66.16    7.59     68.1     80.08
   ======  ==============================  =======  =======  =======  =======  =======

   With the pair at L 0.6u its drains on the fold node put the crossover at
   377 MHz at ff_cold and left 64.6 deg. L 1.0u brings it to 248 MHz and
   68.1 deg at the same noise. More fingers on the pair and sources raised the
   noise (the kit's bulk and well resistance noise grows with them), and a
   short 200u/0.5 pair gave 51.9 uV. The wide pair also divides the
   high-frequency noise that reaches the virtual ground through Ci1, which
   took the switches' share there from 72.5 to 45.0 uV. Cs1 stays at 1 pF.

ota34 gain at the new densities
   ota34 shares every bias line, so its sources moved to the new 3.9 uA/um
   with ota12's. At L 0.6u integrator3's gain fell from 67.9 to 64.1 dB and
   its settling error rose from 0.0020 to 0.0034 at ss_hot. Its sources first
   took L 1.0u at 335u, scaled for the same 0.71 mA at ss_hot, which gave
   67.7 dB. At the crossings of fast devices (ff_hot_low, ff_cold_wcs) the
   whole modulator then never started: the third and fourth integrators'
   output common modes sat 80 to 120 mV under VCM after 40 cycles. A source
   of another length drifts from the bias mirror's current over the corners,
   and with only 0.18 mA left in each cascode branch the CMFB devices could not
   take up the difference. The sources are back at the mirror's L 0.6u, and
   the PMOS cascodes take L 1.0u at the same W/L instead, which gave 70.1 dB
   and a settling error of 0.0020 at ss_hot, and start-up in 5 to 6 cycles at
   ff_cold and both fast crossings.

The virtual ground overstates the OTA's noise
   The charge left in the first integrator is Cs1 times the voltage across
   Cs1 when its top plate opens, and the switch and Cs1 filter the virtual
   ground's noise above about 0.6 GHz. A probe across Cs1 gave an OTA part of
   62.6 uV against 121.6 uV at the virtual ground for the new OTA, so the
   estimate, which still counts at the virtual ground, errs high by three to
   four times in the OTA's power. It is kept because it is the pessimistic
   side.

Second and third integrators on unit capacitors
   Integrator2 takes every capacitor from one 0.5 pF unit (2 + 1 + 4 a side)
   and integrator3 from the 0.125 pF unit of integrator4 (8 + 3 + 2 + 8), so
   that g1 g2 g3 = g3''/2 no longer rests on squares of tuned sizes. The
   doubled load needed wider switches: integrator2's top-plate switch is
   40u/80u (145 ohm at ss_hot, 0.22 ns into 1.5 pF) and its x1 switch 36u/72u
   (0.20 ns). Integrator3's old x2 and top-plate switches gave 0.30 and
   0.33 ns against the 0.25 ns rule and grew to the same sizes. The clock
   lines carry 19 to 33 percent more gate, at most about 0.8 pF. With 2 pF on
   every phase the clock generator's 10 percent gap between ph1d and ph2 closed
   (-0.04 ns), so its drivers hold to about 1.5 pF a line and were left as
   they are. At ss_hot integrator2's settling error rose from 6e-6 to 3.3e-4
   of a step, a tenth of its 0.3 percent bound.

Comparators and flash
---------------------

Comparator repeating its last decision
   The NAND SR latch loaded the StrongARM outputs directly, and its gate
   capacitance depended on the stored state, so at +-1 mV the comparator
   repeated its previous decision. Inverters now sit between the latch outputs
   and a NOR SR latch.

Outer flash thresholds off by more than 35 mV
   A four-input StrongARM with the ladder taps directly on its gates let the
   tail's common-mode kick move the unbuffered taps by about 220 mV, against
   66 mV on x4. The two input pairs then weighed differently, and the other
   comparators' decisions kicked the taps by about 10 mV differentially. Seven
   of 22 codes were wrong at tt. A static four-input preamplifier now drives a
   two-input latch.

Comparator offset marginal
   With 4u/1u inputs and a preamplifier gain of 3 the offset was 11.1 mV sigma
   (33 mV at 3 sigma, against 35 mV). 8u/1u inputs, longer loads for a gain
   near 5 and a 4u/0.5u latch pair give 6.8 mV sigma.

Clock generator and ladder
--------------------------

ph1d overlapping ph2
   In the first clock generator ph1d fell only 0.28 ns after ph1 at tt (0.23
   ns at ff_cold), and the 10 percent crossings of ph1d and ph2 overlapped by
   about 85 ps. Longer delay inverters (L = 0.76 um), a separate small inverter
   into the set gate and a larger final stage for faster edges fixed it. Each
   phase now starts only after the other phase's delayed copy has ended.

ph1b ahead of ph1
   ph1b rose 70 to 100 ps before ph1 fell, because the always-on transmission
   gate that matches the complement path is slow on a rising input. A weaker
   pull-down in the complement inverter and a stronger pull-up on the ph1d
   driver brought the skew to 43 ps or less.

CLKD too late
   A chain of four L = 3 um inverters delayed CLKD by 8 to 12 ns. Three
   L = 1.6 um inverters replace it, fed from the phase-2 pre-driver behind a
   copy of the lat driver, so that both phases carry equal loads.

Reference current over budget
   The ladder (28 units of 199 ohm) and the VCM divider drew 0.25 mA DC at tt
   and about 0.31 mA at ff_cold, where the rsil and rppd sheets are low, and
   with the switched-capacitor charge the modulator drew 0.29 mA and 0.34 mA
   from REFP. Through the bench's 10 ohm sources that is a 0.5 percent gain
   error, nearly all of the conversion error. The ladder units are now
   110 um long (390 ohm), which nearly doubles their area and so lowers their mismatch. The
   ladder and divider draw 162 uA at tt and 195 uA at ff_cold. The divider
   was kept at 7 kohm a side, since a 14 kohm divider let VCM wander by
   50 mV during start-up.

Ladder end taps
   A subcircuit cannot short two of its own ports, and the kit's Rparasitic is
   not accepted in place of a wire, so REFP and REFN reach tap 28 and tap 0
   through short wide rsil straps of about 1.3 ohm. They sit outside the 28
   units and leave the ratios alone.

Inline comments
   A ``*`` comment after a device line is read as part of the netlist, and
   signoff reported a subcircuit mismatch. Inline comments use ``$``.

Whole modulator
---------------

Start-up over 32 cycles
   The first 160-cycle run at tt took 33 cycles to bring every OTA output
   common mode within 50 mV of VCM. Once the supplies were up, all four
   output common modes overshot to about 2.8 V near 300 ns and dragged VCM up
   to about 2 V through the top-plate and CMFB switches, and then crept back
   over 20 cycles. A 7 kohm divider a side in place of 10 kohm (the least
   that the 0.25 mA reference budget leaves beside the ladder) only brought
   it to 27 to 31 cycles. The causes were in the bias block:

   - The ``vbp``, ``vbpc`` and ``vbnc`` legs ran at 10 to 20 uA against about
     10 pF of OTA gates, so the bias settled only near 390 ns, and meanwhile
     the CMFB reference and the OTAs' CMFB gates disagreed by up to 0.4 V.
     The legs now run at four times the current (``vbn`` at twice).
   - Each phase-1 refresh of the eight CMFB capacitors moved ``vcmfb`` (1 pF
     behind about 12 kohm) by about 100 mV, so the CMFB lost most of its
     correction each cycle. A half-scale replica (about 2.5 kohm) and 10 pF
     of hold capacitance fix it.
   - The replica's input device was gated from ``vbnc`` instead of VCM, so
     its tail sat 0.3 V below the OTA's and the output common mode settled
     30 mV low. Its gate is now on VCM, a new port of the bias block.

   Start-up on 40-cycle runs went to 11 cycles at tt, 5 at ss_hot and 9 at
   ff_cold, for 0.5 mA more. A short overshoot in the first cycles remains,
   while the bias comes up just after the ramp.

First integrator layout
-----------------------

Outputs at three times their wiring budget
   The first drawing of the OTA core gave 165 fF on each output and about
   300 fF on each fold node, against 50 fF budgeted for the outputs. The
   kit's MOS generator puts full-height Metal1 and Metal2 stripes on every
   source and drain, so neighbouring stripes coupled (47 fF from outp to fp
   in the PMOS cascodes alone), and the Metal3 buses crossed every stripe in
   their row. Rows with buses now take no source or drain vias from the
   generator, Metal2 sits only where a column meets its own bus, wide fingers
   have their contacts cut to the band that the buses need, the buses are cut
   to the span of their contacts, and no output runs beside a gate bus or the
   other output. The core's share fell to 58 fF on each output and 64 fF on
   each fold node.

Virtual grounds and outputs still over their estimates
   The whole block extracts 41 to 44 fF from each virtual ground to VSS
   against the 30 fF estimate, and 58 to 62 fF from each output against
   50 fF. The plates set a floor that rerouting cannot remove: one extracted
   1 pF unit shows about 8.2 fF from its Metal5 plate and 3.6 fF from its
   TopMetal1 plate to the substrate, so the four Ci1 units alone put about
   33 fF on each output and 14.5 fF on each virtual ground. The TopMetal1
   plates face the virtual grounds for that reason. Moving the phase-2
   top-plate switch next to the plate bus took 106 um of Metal4 off each
   virtual ground. The settling and gain rows, which run on this
   extraction, keep their margins.

Gain row failed on blocks with no layout
   The first integrator's own configuration listed the bias block and the
   VCM divider with no layout, because its gain bench instantiates them, and
   signoff then failed the row with "vcm_divider, bias has no layout yet".
   The gain bench now includes those two schematics itself. In the modulator
   configuration they are listed cells, whose copies take precedence.

Corner dummies on a floating net
   When the outputs were moved up through the array, the top row's straps
   had to stop short of the channels, so the two corner dummies of that row
   were tied to the lower output shield instead. That shield ended 9 um short
   of their ties, and both plates of each corner dummy floated together,
   coupled to outn, vgp and VSS. The operating point of the extraction was
   then singular: an ``int1_settle`` start from an operating point stopped
   with "timestep too small", and ``int1_gain`` at tt set no output level.
   LVS did not see it, because it drops dummies whose plates share a net.
   The shield now reaches the ties, and every dummy of the extraction has
   both plates on VSS.

Wide Metal5 beside a dummy plate
   The Cs1 bottom-plate line that runs down between the outer dummy and its
   Cs1 unit first sat 0.5 um from the dummy's plate, which KLayout's deck
   reports as M5.f: a line wider than 5 um needs 0.6 um beside a parallel
   run over 10 um. It now sits 0.8 um away.

Benches and simulation
----------------------

Edge step and a shorter warm-up in int1_settle
   The deck ramped the supplies for 590 ns before its one step. It now starts
   from an operating point at full supply in phase 2, with servos that act
   only at time zero to set x1 at -0.25 V and x2 at +0.3 V, and takes a
   mid-scale step and a step from +0.46 to +0.96 V in 336 ns, in 93 s at
   ss_hot against 224 s before. Three things failed on the way. X first
   moved during the held phase 2 and kicked x1 by 1 mV through the open
   sampling switch, so settle_ns was timed to the kick (58.3 ns); X now moves
   only in phase 1. The operating point converged only through gmin or source
   stepping and failed at some corners until the servos were 10 mS, the clock
   phases and DAC lines had nodesets and every node had 10 Gohm to ground.
   With x2 left at 0 V the second integrator ran into its rails within three
   cycles, which is why x2 starts at +0.3 V. On the same GDS the new deck's
   mid-scale figure is 4 percent above the old deck's (9.66 against 9.26 ns at
   ss_hot): the old deck took its step while VCM and vcmfb were still
   settling, and its output common mode fell 130 mV during the step, against
   15 mV in the new one. We take the new figure as the block's.

Operating point of int1_settle at the corners
   With its operating-point start the deck converged at the four sign-off
   corners on the first layout, but not on the redrawn one at the crossing
   ff_cold_wcs ("timestep too small" after gmin and source stepping failed).
   Nodesets on the bias lines fixed that corner and broke ss_cold, and
   without the nodesets on the CMFB nodes ff_cold failed instead. Skipping
   the plain Newton start (noopiter), so that ngspice begins with gmin
   stepping, converged at all seven corners with or without the bias
   nodesets, and the deck now does that.

The first integrator's loop on its extraction
   The first probe copy exported only the new gate ports, so the virtual
   grounds and the CMFB node stayed inside the copy and the loop closed
   through the 100 Mohm DC paths (5.2 deg at 1.9 MHz). They are ports of the
   copy now.

Merged fingers of the extraction
   PSP takes as, ad, ps and pd as the whole device's totals and divides them
   by its finger count, so a merged device keeps the summed areas. Merging the
   fingers into one device of summed w and counted ng still moved
   int1_loop by 0.9 deg and settle_ns by 5 percent at tt, because the kit's
   bulk and well resistances (0.002 ng/w) do not fall with ng as they do for
   separate fingers. scripts/merge_fingers.py therefore keeps one device a
   group with m copies and the mean areas, which matched eight separate
   fingers to seven digits in AC up to 1 GHz. On the extraction every figure
   of int1_gain, int1_settle and int1_loop agreed with Magic's netlist within
   0.3 percent at the four corners, and the runs took two to three times less
   CPU.

Flash bench stopping on a time step
   The flash threshold search stopped with "timestep too small" at node refp
   in 1 or 2 of 30 mismatch samples, always while a latch regenerated, with
   gear or trap and at any tolerance. A plain resistor in place of the
   ladder strap or the VCM divider resistor made it go away. The strobe now
   has a breakpoint every 0.1 ns of its 0.5 ns rising edge, which keeps the
   steps short while the latches regenerate, and 60 of 60 runs completed.
   The operating points also reported a singular matrix from the unused
   thermal nodes of the rsil and rppd models, which rshunt = 1e12 ties down.

Ladder bench with floating DAC nodes
   With all tap switches open, the DAC nodes floated, the operating point
   failed and ngspice quietly fell back to a transient one. The bench now
   repeats the switch set once for each level, with only that level's pair
   closed, so one operating point gives all eight levels.

Loop gain copies coupled through the reference
   The four copies of each phase-2 network (voltage and current injection, DM
   and CM) first shared REFP and REFN through the same 10 ohm sources, so the
   injections of one copy drove another. The first integrator then showed a
   false 19.6 degrees. Each copy now has its own reference, bias and VCM.

DAC decision inside phase 2d
   The settling bench changed the DAC decision 0.5 ns after CLK rose, while
   phi2d was still high, so REFP and REFN were switched onto the sampling
   capacitors mid-charge. The decision now changes 3.5 ns after CLK rises, as
   the comparators' does.

B-source PWL runs past its last point
   ngspice's ``pwl()`` in a B source extrapolates the slope of its last
   segment, so the settling bench's input kept rising at 1 V/ns after its last
   step and pumped the sampling capacitors to 9 V. Every such ``pwl()`` now
   ends with a flat point far in the future.

Run time of the whole modulator
   The first whole-modulator run took 22 s of CPU a clock cycle at
   reltol = 1e-4, about an hour for the modulator bench. About half of the 790
   PSP instances were in the nine comparators and the clock generator. The
   whole-modulator decks run at reltol = 1e-3, which took 2.6 times less time on the same
   20 cycles, and the single-bit DAC gate logic is shared by all integrators
   (one driver a comparator side instead of one a switch pair), 64 devices
   fewer. Trapezoidal integration with a 1 ns step ceiling gave another 2.3
   times on the same 20 cycles, with the supply power unchanged to 0.1
   percent. A 160-cycle run now takes 10 to 15 minutes.

CI over its CPU budget on another machine
   On a clean clone of 563a1d6, with only comments and documents changed
   since 231e112, CI took 311 minutes of user CPU time on an 8-core machine
   with an 8 MiB L3 cache, against 155.8 at 231e112 and a budget of 180. On
   that machine int1_settle at ss_hot took 57 s of CPU alone, 1.2 times its
   earlier time, and 83 s beside seven other runs. In that CI run the four
   modulator runs took 110 minutes (51.9 at 231e112), sine and agreement
   about 40 each (21.5 and 20.5) and model_dr's 21 runs 64 (37), as elapsed
   times with no more runs than cores. This is not fixed yet. The levers are
   model_dr's parameter decks, rebuilt in full for each of the 21 runs, and
   the four 160-cycle modulator runs.

Goals on bench figures
   A configuration goal can bound only the figures of the specification's
   rows, so goals on ``int1_settle.phi2_window_ns`` and the sine bench's SNDR
   could not be judged. They are rows of the project's own configuration
   instead, beside the locked ones.

Model parameters that were never read
   The model first matched parameter names in a ``case`` on a ``string``.
   Icarus ignores such a case: vvp printed ``%cmp/u operand width mismatch``
   for every line of the file and went on with the ideal values, so a
   parameter file with g2 at half its value still gave 84 dB. The names are
   now compared with ``==`` in an if chain, the model stops on an unknown or
   missing name, and the model runner fails on any ``ERROR`` line from vvp.
   ``tests/test_model.py`` holds the half-g2 case.

OTA noise counted at the output
   The first noise estimate added the OTA's whole integrated output noise in
   phase 2 to each integrator's state every cycle. At ss_cold that was 183 uV
   at the first integrator, four times its kT/C term, and the dynamic range
   came out at 70.8 dB. Only the noise at the virtual ground when phase 2 ends
   stays in the integrator, because the sampling capacitors carry that voltage
   away and Ci keeps the matching charge. The parameter deck now integrates
   the virtual ground's noise, and the runner weights it by the sum of the
   sampling weights (0.25 at the first integrator), which gave 79.3 dB at
   ss_cold. It is still an estimate, and it counts the phase-2 switches'
   noise twice (in .noise and in 4kT/C).

Nested includes in a command bench
   The agreement bench composes its own deck, and the whole-modulator fixture
   that it includes names the circuits as ``$ROOT/circuits/...``. ngspice read
   ``$ROOT`` from the environment and stopped with "Cannot read environmental
   variable ROOT". The deck runner now sets ``ROOT`` for ngspice.

Empty pending list stopped make signoff
   Once every row was met, signoff/pending held only comments, and the
   ``grep`` that prints its open items found no line and returned 1, so
   ``make signoff`` stopped before running either configuration and the first
   clean-clone CI run failed in seconds. An empty list now prints "none".

Unknown bits of a concatenation in Icarus
   Icarus 13 returned 1 from ``$isunknown({a, b})`` with every bit known (a
   three-line case reproduces it), so a reset test built on it would count
   unknown outputs that are not there. The logic testbenches test
   ``(^x) === 1'bx`` instead.

Operating points of the parameter decks
   Started cold, the parameter decks' operating points fell back to gmin
   stepping and took several hundred Newton steps, and with 10 Gohm servos
   the settling deck's did not converge at tt. The decks set nodesets near the
   mid-level solution (the bias at ss_cold's values, every comparator's SR
   latch in one state), keep the servos at 1 Gohm, and reach the other gain
   levels by DC sweeps. The settling deck still needs about 7 s of gmin
   stepping at every corner.

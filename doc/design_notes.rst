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

ota34 too slow
   At half the width of ota12, integrator 3 needed 10.5 ns to reach 0.5
   percent. ota34 is now ota12 at 0.9 of its width.

Benches and simulation
----------------------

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
   PSP instances were in the nine comparators and the clock generator. The two
   long decks run at reltol = 1e-3, which took 2.6 times less time on the same
   20 cycles, and the single-bit DAC gate logic is shared by all integrators
   (one driver a comparator side instead of one a switch pair), 64 devices
   fewer.

ORISCA datasheet
================

ORISCA is a fourth-order 2-1-1 cascade switched-capacitor delta-sigma
modulator for the receive path of an ADSL analog front end, in IHP SG13G2. It
samples a 2 V peak-to-peak differential input at 35.7 MHz with an
oversampling ratio of 16, so its signal band is 1.116 MHz, and gives a 10-bit
word at the clock rate for a decimation filter that follows it. The analog
core runs on 3.3 V sg13_hv devices, and the comparator outputs and the
cancellation logic on 1.2 V sg13g2_stdcell logic. It needs no calibration and
no trim: every offset and INL figure below is untrimmed.

The first stage is a second-order single-bit loop, the second a first-order
single-bit loop, and the third a first-order loop with a 3-bit flash quantizer
and an rsil ladder DAC. The cancellation logic (rtl/cancel.sv) combines the
three bitstreams as

   Y = z^-2 Y1 + z^-1 (1 - z^-1)^2 (d1 Y2 - d0 z^-1 Y1) + d1 d3 (1 - z^-1)^3 Y3

with d0 = -2, d1 = 2 and d3 = 2, so that the output is the input delayed by
four cycles plus the last stage's quantization error shaped by (1 - z^-1)^4.
The ladder DAC's error is shaped by (1 - z^-1)^3, which is why the ladder
needs no trim. The loop weights are those of the reference design (Medeiro et
al., "A 74 dB Dynamic Range, 1.1-MHz Signal Band 4th-Order 2-1-1 Cascade
Multi-Bit CMOS Sigma-Delta Modulator for ADSL", section 3).

Block diagram
-------------

::

             stage 1 (2nd order, 1 bit)      stage 2 (1st order, 1 bit)   stage 3 (1st order, 3 bit)
   INP  --> integrator1 --> integrator2 -+--> integrator3 -+--> integrator4 --> flash3 --+
   INN        ^  DAC          ^  DAC     |      ^  ^  DAC  |      ^  ^  ladder DAC       |
              +-----Y1--------+--- comparator   |  +--Y2-- comparator  +-------T3[6:0]---+
                                   Y1 ----------+
   CLK --> clockgen (ph1, ph2, ph1d, ph2d, lat, CLKD)        IBIAS --> bias
   Y1, Y2, T3[6:0] at 1.2 V --> cancel (CLKD) --> DOUT[9:0]

Each integrator samples in phase 1 and integrates in phase 2, and the
comparators latch at the start of phase 1, after the second and third
integrators' outputs are held. The loop weights and capacitors per side are
listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 46 40

   * - Integrator
     - Update
     - Capacitors per side
   * - integrator1
     - x1 += 0.25 (X - Y1)
     - Cs1 = 1 pF (input and DAC), Ci1 = 4 pF
   * - integrator2
     - x2 += 0.5 x1 - 0.25 Y1
     - 0.5 pF, 0.25 pF, Ci2 = 1 pF
   * - integrator3
     - x3 += x2 - 0.375 Y1 - 0.25 Y2
     - 1 pF, 0.375 pF, 0.25 pF, Ci3 = 1 pF
   * - integrator4
     - x4 += 0.5 x3 - 0.125 Y2 - 0.25 Y3
     - 0.5 pF, 0.125 pF, 0.25 pF, Ci4 = 1 pF

Pins
----

The analog top level is circuits/modulator.spice, and the cancellation logic
is rtl/cancel.sv, clocked from CLKD.

.. list-table::
   :header-rows: 1
   :widths: 16 12 72

   * - Pin
     - Direction
     - Function
   * - INP, INN
     - input
     - differential input, common mode 1.65 V, full scale +-1 V differential
   * - REFP, REFN
     - input
     - reference, 2.15 V and 1.15 V (1 V differential), each from a source of
       at most 10 ohm
   * - IBIAS
     - input
     - 20 uA bias current into the pin
   * - CLK
     - input
     - 35.7 MHz clock, AVDD swing, 50 percent duty cycle
   * - AVDD, VSS
     - supply
     - 3.3 V analog supply and ground
   * - DVDD
     - supply
     - 1.2 V supply of the comparator output buffers, CLKD and the logic
   * - Y1, Y2
     - output
     - single-bit decisions of stages one and two, 1.2 V
   * - T6 to T0
     - output
     - thermometer code of the flash quantizer, 1.2 V
   * - CLKD
     - output
     - 1.2 V clock of the cancellation logic, rising in phase 2. Its delay
       after phase 2 starts grows with the load on CLKD and is not specified.
       The logic is timed for streams that settle 14 ns before CLKD rises
       and change 10 ns after it.
   * - rst_n
     - input
     - asynchronous reset of the cancellation logic, active low
   * - DOUT[9:0]
     - output
     - 7 Y in two's complement: 7 codes per volt of differential input

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Corners simulated
   * - AVDD
     - 3.3 V +-10 percent
     - 2.97 V, 3.3 V, 3.63 V
   * - DVDD
     - 1.2 V +-10 percent
     - 1.08 V, 1.2 V, 1.32 V
   * - Temperature
     - 0 to 85 C
     - 0 C, 27 C, 85 C
   * - Clock
     - 35.7 MHz
     - 35.7 MHz
   * - Process
     - IHP SG13G2
     - tt, ss with slow passives, ff with fast passives

The sign-off corners are tt (3.3 V, 27 C), ss_hot (ss, 2.97 V, 85 C, res and
cap wcs), ss_cold (ss, 2.97 V, 0 C, wcs) and ff_cold (ff, 3.63 V, 0 C, bcs).
Each block's shortest bench was also run at three crossings of these ranges,
recorded in doc/crossings.rst.

Absolute maximum ratings
------------------------

Stress beyond these values can damage the block. They are design limits taken
from the kit, not results of a stress test. The sg13_hv devices have a thick
oxide for a 3.3 V supply (SG13G2 Process Specification, section 1), and their
drain breakdown is at least 5.2 V for the NMOS and 5.3 V for the PMOS
(sections 2.4 and 2.5). The cancellation logic uses the kit's 1.2 V cells.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - Minimum
     - Maximum
   * - AVDD to VSS
     - -0.3 V
     - 3.63 V
   * - DVDD to VSS
     - -0.3 V
     - 1.32 V
   * - REFP, REFN, INP, INN, IBIAS, CLK
     - VSS - 0.3 V
     - AVDD + 0.3 V
   * - Current into any of these pins
     - 
     - 1 mA
   * - Temperature, operating
     - 0 C
     - 85 C

Power sequencing
----------------

REFP, REFN, INP, INN and IBIAS must stay below AVDD + 0.3 V, also while the
supplies come up. Each of these pins reaches the source or drain of a PMOS
switch or mirror, whose n-well sits on AVDD, so a pin held above an AVDD that
is still low forward-biases that junction and drives its source into the
AVDD net. The simplest way to meet the rule is to derive the reference, the
input common mode and the bias current from AVDD, as the benches do.

The sequencing bench (``make sequencing``, benches/sequencing.sp) breaks the
rule on purpose: it holds every pin at its full value through its source
impedance while AVDD and DVDD ramp from 0 in 100 ns, and prints the peak
current through each source. The figures come from ``make sequencing`` at tt
at commit 1384c36, with the first integrator extracted and the rest
schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Pin, held at
     - Peak current
     - Source impedance
   * - REFP, 2.15 V
     - 68.5 mA
     - 10 ohm
   * - REFN, 1.15 V
     - 5.9 mA
     - 10 ohm
   * - INP, 2.15 V
     - 14.3 mA
     - 50 ohm
   * - INN, 1.15 V
     - 2.3 mA
     - 50 ohm

The peaks flow at the start of the ramp, when AVDD is near 0, and far exceed
the 1 mA rating. IBIAS, fed by a 20 uA source on its own 3.3 V supply, rises to
that supply while AVDD is 0, since the bias input has no path to VSS until the
bias block is powered. Once AVDD is up the reference current settles to its
normal 0.17 mA.

Results
-------

Every row of the specification and of our own configuration is listed with its
worst value over its corners and mismatch samples. The Source column says
whether the figure comes from the model, the schematic or the C-only
extraction of the drawn first integrator.

.. results: generated by scripts/results_table.py

The worst value of each row over its corners and samples, from the CI run of .ci/run on a clean clone of commit 231e112, on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 14 30 12

   * - Row
     - Limit
     - Figure
     - Worst corner
     - Source
     - Run
   * - dynamic_range
     - >= 72 dB
     - 79.1
     - ss_hot sample 2
     - model, with block parameters from integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - ota1_dc_gain
     - >= 60 dB
     - 66.14
     - ss_hot
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - int1_settling
     - <= 12 ns
     - 8.226
     - ss_hot
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - phase_margin
     - >= 60 deg
     - 68.12
     - ff_cold
     - schematic: each integrator's phase-2 network drawn in the deck, with estimated wire loads
     - signoff run at 231e112
   * - ladder_inl
     - <= 0.2 LSB
     - 0.0008014
     - tt sample 13
     - schematic
     - signoff run at 231e112
   * - power
     - <= 70 mW
     - 31.22
     - tt
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - model_agreement
     - <= 0.5 %FS
     - 0.0207
     - tt
     - model against transistors, integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - dynamic_range_stretch (stretch)
     - >= 78 dB
     - 79.1
     - ss_hot sample 2
     - model, with block parameters from integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - conversion_typical
     - <= 0.5 %FS
     - 0.0809
     - tt
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - conversion
     - <= 0.5 %FS
     - 0.1109
     - ff_cold
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - startup
     - <= 32 cycles
     - 12
     - ss_hot
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - cm_phase_margin
     - >= 45 deg
     - 89.03
     - ff_cold
     - schematic: each integrator's phase-2 network drawn in the deck, with estimated wire loads
     - signoff run at 231e112
   * - logic_bench
     - <= 0 failures
     - 0
     - tt
     - RTL in Icarus, around the model
     - signoff run at 231e112
   * - logic_reset
     - <= 0 bits
     - 0
     - tt
     - RTL in Icarus
     - signoff run at 231e112
   * - logic_routing
     - <= 0 violations
     - 0
     - tt
     - stock OpenROAD flow, routed
     - signoff run at 231e112
   * - logic_setup_slow
     - >= 0 ns
     - 8.434
     - tt
     - stock OpenROAD flow, routed
     - signoff run at 231e112
   * - logic_hold_slow
     - >= 0 ns
     - 0.3385
     - tt
     - stock OpenROAD flow, routed
     - signoff run at 231e112
   * - logic_setup_fast
     - >= 0 ns
     - 11.67
     - tt
     - stock OpenROAD flow, routed
     - signoff run at 231e112
   * - logic_hold_fast
     - >= 0 ns
     - 0.1433
     - tt
     - stock OpenROAD flow, routed
     - signoff run at 231e112
   * - phase2_window
     - >= 12 ns
     - 12.91
     - ss_hot
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - int1_phase_margin
     - >= 60 deg
     - 73.29
     - ff_cold
     - integrator1 extracted, loop broken at its input-pair gates in a copy of the extraction
     - signoff run at 231e112
   * - ladder_inl_design
     - <= 0.05 LSB
     - 0.0008014
     - tt sample 13
     - schematic
     - signoff run at 231e112
   * - reference_current
     - <= 250 uA
     - 194.5
     - ff_cold
     - schematic
     - signoff run at 231e112
   * - transistor_sine_residual
     - >= 66 dB
     - 84.32
     - tt
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112
   * - model_dr_typical
     - >= 72 dB
     - 80.85
     - tt
     - model, with block parameters from integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - flash_threshold
     - <= 35 mV
     - 21.13
     - tt sample 2
     - schematic
     - signoff run at 231e112
   * - dynamic_range_margin
     - >= 79 dB
     - 79.1
     - ss_hot sample 2
     - model, with block parameters from integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - int2_settling_error
     - >= -0.003 fraction of the step
     - -6.416e-05
     - ff_cold sample 1
     - model, with block parameters from integrator1 extracted and the rest schematic
     - signoff run at 231e112
   * - ota1_dc_gain (integrator1)
     - >= 60 dB
     - 66.14
     - ss_hot
     - integrator1 extracted, the rest schematic
     - signoff run at 231e112

.. end of results

Dynamic range and SNDR against level
------------------------------------

The dynamic range is the power of a full-scale sine (1 V differential
amplitude) over the in-band noise and distortion, measured with a -60 dBFS
tone at 372 kHz from 2^15 decoded words with a 4-term Blackman-Harris window
(scripts/spectrum.py). It comes from the real-number model (model/orisca_model.sv),
which runs one clock cycle a step with the circuit's difference equations and
takes every block figure from a short block simulation at the same corner and
mismatch sample: each OTA's DC gain against output swing, each integrator's
settling error and branch weights, the comparator offsets, the flash
thresholds, the ladder DAC levels, the reference drop across the bench's
10 ohm sources, and the thermal noise. The first integrator's figures come
from its C-only extraction, the other blocks' from their schematics. The
model's streams are decoded by rtl/cancel.sv, the same logic that decodes the
transistor runs.

The noise is an estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so each integrator gets a seeded Gaussian
sequence sized from kT/C of its sampling capacitors and from the noise at its
virtual grounds in .noise with its integrating-phase network, integrated from
1.09 kHz (the spectrum's first bin) to 10 GHz. .noise's summary by device
separates the phase-2 switches, which are counted once, in kT/C, from the
OTA. The virtual ground's noise is weighted by the sum of the sampling
weights, since its charge stays in the integrator when phase 2 ends. The
in-band part of the flicker noise is a parameter of its own, added as white
noise of OSR times its power so that all of it lands in band. Counting at the
virtual ground errs high: a probe across Cs1 gave about half the OTA's noise
voltage there, because the switch and Cs1 filter what lies above 0.6 GHz.

The table splits the in-band noise of the model at tt, with the nominal
block parameters of the ``model_dr`` run at tt of the CI run at commit 231e112
(seed 1, -60 dBFS tone), each line with some noise sequences set to zero. At
tt the first integrator's state takes 37.6 uV rms a cycle of thermal noise
(kT/C and the OTA) and 1.3 uV of in-band flicker, and the second's 102 uV.
The first integrator's share of the in-band noise is the largest, since the
second's is shaped once by the first stage's loop.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Model run
     - In-band noise (V^2)
     - Dynamic range (dB)
   * - every block figure, noise of all four integrators
     - 4.11e-9
     - 80.85
   * - noise of the first and second integrators only
     - 3.83e-9
     - 81.16
   * - noise of the first integrator only
     - 3.44e-9
     - 81.63
   * - no thermal or flicker noise
     - 2.08e-9
     - 83.81
   * - ideal design values
     - 1.75e-9
     - 84.55

.. image:: sndr_curve.png

.. image:: spectrum.png

``make sndr-curve`` ran the model at commit c74f230 with the nominal block
parameters of tt and of ss_hot, the corner with the lowest dynamic range, from
-80 to 0 dBFS with a 249.5 kHz tone. doc/sndr_curve.csv holds the points. The
peak SNDR is 78.2 dB at -2.5 dBFS at tt and 77.7 dB at -2 dBFS at ss_hot, and
both curves overload at -1.5 dBFS, where the SNDR falls by more than 6 dB from
its peak. The dynamic range read from their -60 dBFS points is 80.5 dB at tt
and 80.6 dB at ss_hot, referred to full scale as in the reference design.
Referred to the peak of the curve instead, from the peak level down to the
level where the SNDR would reach 0 dB (about -81.4 dBFS at tt, one dB a dB
below the -80 dBFS point), it is about 78.9 dB at tt. The spectrum is the tt
run at -6 dBFS (SNDR 75.1 dB). Its in-band floor is flat, because the thermal
noise estimate is above the shaped quantization noise there. Each curve is one
seeded record a level, and the noise scatters by about 1 dB from one level to
the next.

Start-up
--------

.. image:: startup.png

REFP, REFN, the inputs, IBIAS and the clock ramp with AVDD over 100 ns in the
modulator bench. Start-up counts the clock cycles from the end of the ramp
until every OTA output common mode stays within 50 mV of VCM. The common mode
is taken once a cycle, late in phase 2 before its switches open. The bench
places that instant 8.4 ns (0.3 clock periods) after CLKD rises through half
DVDD, with 50 fF on CLKD. The common mode jumps as the phase-2 switches open,
and a heavier load on CLKD delays CLKD and moves the instant onto that edge,
where the count would no longer measure the start-up.

In the CI run at commit 231e112 every output common mode settled within 50 mV
of VCM after 8 cycles at tt and 12 at the latest (ss_hot), against 32. After
the ramp the output common modes peak at 2.36 to 2.52 V over the four corners,
and VCM at 1.87 to 1.98 V, before the bias has settled. The plot is from the
modulator bench at tt of the same run.

Layout
------

.. image:: integrator1_layout.png

The first integrator is drawn as one cell by layout/integrator1.tcl in Magic
from the kit's device generators, and ``make layout`` writes its GDS. The ten
1 pF cap_cmim units of Cs1 and Ci1 sit in a 5 by 5 array with dummy rows above
and below, a dummy centre column and an outer dummy beside each Cs1 unit. The
two halves are point-symmetric about the array's centre: each Cs1 unit sits
70 um to one side of it and its half's Ci1 centroid 17.5 um to the other, so
a linear gradient moves the two halves' ratios by equal and opposite amounts.
Every matched pair of the OTA is interdigitated between dummy fingers. The
outputs leave as a pair between VSS shields at the top edge, which faces the
second integrator. The block is 390.8 um by 487.7 um (0.191 mm^2) and passes
the kit's KLayout DRC and LVS. The other blocks are not drawn yet, so the
modulator's area is not known.

Power
-----

Each block's supply power was measured at tt on transistors, with the first
integrator extracted, by ``make power`` at commit 231e112. That bench is the
modulator bench with every block on its own 0 V sense sources, averaged over
cycles 32 to 72. The REFN figures are negative because the reference takes
current back on that side. The total, 31.21 mW, agrees with the modulator
bench's power row (31.22 mW in the CI run at 231e112).

.. include:: power_table.rst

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
     - 1.2 V clock of the cancellation logic, rising 2 to 4 ns after phase 2
       starts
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

Results
-------

Every row of the specification and of our own configuration is listed with its
worst value over its corners and mismatch samples. The Source column says
whether the figure comes from the model, the schematic or the C-only
extraction of the drawn first integrator.

.. results: generated by scripts/results_table.py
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
sequence sized from kT/C of its sampling capacitors and from the OTA's output
noise in .noise with its integrating-phase network, integrated from 100 kHz to
10 GHz.

.. sndr: filled in from make sndr-curve

Start-up
--------

.. image:: startup.png

REFP, REFN, the inputs, IBIAS and the clock ramp with AVDD over 100 ns in the
modulator bench. Start-up counts the clock cycles from the end of the ramp
until every OTA output common mode stays within 50 mV of VCM.

.. startup: filled in from the CI run

Layout
------

.. image:: integrator1_layout.png

The first integrator is drawn as one cell by layout/integrator1.tcl in Magic
from the kit's device generators, and `make layout` writes its GDS. The ten
1 pF cap_cmim units of Cs1 and Ci1 sit in a 5 by 5 array in common centroid,
with dummy rows above and below and a dummy centre column. Every matched pair
of the OTA is interdigitated between dummy fingers. The block is 320.8 um by
428.2 um (0.137 mm^2) and passes the kit's KLayout DRC and LVS. The other
blocks are not drawn yet, so the modulator's area is not known.

Power
-----

Each block's supply power was measured at tt on transistors, with the first
integrator extracted, by ``make power``. That bench is the modulator bench with
every block on its own 0 V sense sources, averaged over cycles 32 to 72. The
REFN figures are negative because the reference takes current back on that
side. The total, 31.09 mW, agrees with the modulator bench's power row.

.. include:: power_table.rst

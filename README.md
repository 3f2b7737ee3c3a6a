# ORISCA

ORISCA is a fourth-order 2-1-1 cascade switched-capacitor delta-sigma modulator
for the receive path of an ADSL analog front end, in IHP SG13G2. It samples at
35.7 MHz with an oversampling ratio of 16, so its signal band is 1.1 MHz, and it
is specified for 72 dB of dynamic range in that band. The analog core runs on
3.3 V sg13_hv devices; the comparator outputs and the cancellation logic run on
1.2 V.

The first stage is a second-order single-bit loop, the second a first-order
single-bit loop, and the third a first-order loop with a 3-bit flash quantizer
and an rsil ladder DAC. The cancellation logic combines the three bitstreams so
that only the last stage's quantization error is left, shaped to fourth order,
while the ladder DAC's error is shaped to third order. That is why the ladder
needs no trim.

```
          stage 1 (2nd order, 1 bit)       stage 2 (1st order, 1 bit)    stage 3 (1st order, 3 bit)
 INP  --> integrator1 --> integrator2 -+--> integrator3 -+--> integrator4 --> flash3 --+
 INN        ^  DAC          ^  DAC     |      ^  ^  DAC  |      ^  ^  ladder DAC       |
            +-----Y1--------+--- comparator   |  +--Y2-- comparator  +-------T3[6:0]---+
                                 Y1 ----------+
 CLK --> clockgen (ph1, ph2, ph1d, ph2d, lat, CLKD)        IBIAS --> bias
 Y1, Y2, T3[6:0] at 1.2 V --> rtl/cancel.sv --> DOUT[9:0]
```

## Results

These figures come from the schematic, with estimated wire loads, in ngspice
through `signoff run signoff/orisca.toml`. No block is drawn yet. The run that
made them is named under the table.

RESULTS_TABLE

## Blocks

| File | Block |
|---|---|
| circuits/ota12.spice, ota34.spice | fully differential NMOS-input folded-cascode OTAs for integrators 1-2 and 3-4 |
| circuits/cmfb.spice | switched-capacitor common-mode feedback, four capacitors |
| circuits/bias.spice | wide-swing cascode bias from the 20 uA IBIAS, with the CMFB reference |
| circuits/tgate.spice | CMOS transmission gate |
| circuits/dacdrv.spice | phase-2 gate drive of one side of a single-bit DAC |
| circuits/clockgen.spice | non-overlapping two-phase clock with delayed phases, latch strobe and a 1.2 V CLKD |
| circuits/comparator.spice | four-input comparator with SR latch and a 1.2 V output |
| circuits/ladder.spice | 28-unit rsil ladder |
| circuits/flash3.spice | seven comparators, thermometer to one-hot, ladder tap switches |
| circuits/integrator1.spice to integrator4.spice | the four switched-capacitor integrators |
| circuits/modulator.spice | top level, with the VCM divider |
| rtl/cancel.sv | cancellation logic, d0 = -2, d1 = 2, d3 = 2, 10-bit DOUT |

The loop weights are those of the reference design (Medeiro et al., "A 74 dB
Dynamic Range, 1.1-MHz Signal Band 4th-Order 2-1-1 Cascade Multi-Bit CMOS
Sigma-Delta Modulator for ADSL", section 3).

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| int1_gain | integrator 1 held in phase 2, DC servo across +-1 V differential output | gain_db |
| int1_settle | integrator 1 with the clock generator and integrator 2 as load, full-scale step, clock held in phase 2 for the final value | settle_ns, phi2_window_ns |
| loop_gain | each integrator's phase-2 network with Tian probes at the OTA inputs and at the CMFB output | dm_pm_deg, cm_pm_deg |
| ladder | ladder and tap switches, DC, 30 mismatch samples | inl_lsb |
| modulator | whole modulator from power-up at -0.5 V DC, 32 + 128 cycles, decoded by cancel.sv in Icarus | error_pct, power_mw, startup_cycles |
| agreement | whole modulator at +0.5 V DC, 32 + 256 cycles | transistor_error_pct |

The decoded mean is the Hann-weighted mean of DOUT over its window, and its
error is given in percent of the 2 V full-scale range.

## Commands

| Command | What it does |
|---|---|
| `make check` | the unit tests and `signoff run signoff/orisca.toml`, as CI runs them |
| `make demo` | the modulator bench at tt, printing its decoded mean |
| `make sim BENCH=int1_settle CORNER=ss_hot` | one bench at one corner |
| `make lock` | copies the locked limits into signoff/ |

CI runs `.ci/run`, which installs what the checks use and calls `make check`.

## Tools

The project needs ngspice (with the IHP SG13G2 models under `PDK_ROOT`), Icarus
Verilog, Python 3 with NumPy, and `signoff`, the sign-off command installed on
the machine. `signoff run` judges every row of the specification; its last
line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that fails stands in signoff/pending, with its reason.

RUN_TIME

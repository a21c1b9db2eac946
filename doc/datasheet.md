# ganocap datasheet

ganocap is a synthetic 1 nF grounded capacitor for sky130A. It makes a 20 pF cap_mim_m3_1
look 50 times larger at one pin, `plate`, with two current-feedback op-amps (CFOAs) and two
res_high_po resistors. It is meant for the reference filter of a 12-bit SAR ADC: placed after
a 20 kOhm res_high_po series resistor, it forms the reference's 8 kHz RC filter in far less
area than a real 1 nF. Everything runs from the 3.0 to 3.6 V analog supply on g5v0d10v5
devices, with a 10 uA bias current.

## How it works

```
             20 kOhm                U1                            U2
  vref --/\/\/\--+-- plate --Rx1-- X1 <---- Y1 --+-- c --+-- Y2 ----> X2 --R2 (7 x 140k, series)---+
                 |                               |       |                                         |
               2 pF                 q <--- Z1   C1       +-- Z2 (i/K into C1)                      |
               (ADC)                |          20 pF     |                                         |
                                    |            |       +-- W2 --R1 (7 x 140k, parallel)--+       |
                                    |           vss                                        |       |
                                    +------------------------------------------------------+-------+
```

The current i that charges the plate flows into X1, whose Y input follows the capacitor node c,
and Z1 copies it out of q. W2 and X2 also follow c, so R1 and R2 return to the same potential
and split i by their ratio. X2 carries i/K, and Z2 copies that share into C1. The plate
therefore sees

    Zin = Rnet + 1 / (s K C1),    K = 1 + R2/R1 = 50,

where Rnet is the small net series resistance of X1's output and the delay of the chain from
X1 to C1. K is set by counting equal resistor units (R1 is seven 140 kOhm units in parallel, R2
seven in series), so it does not depend on the sheet resistance. C1 sits at the reference
voltage and takes only 1/K of the charging current. The CFOAs carry the rest.

## Pins

| pin | direction | description |
|---|---|---|
| plate | inout | the synthetic capacitor at 1.2 to 1.5 V DC, fed through 20 kOhm and loaded by the ADC buffer's 2 pF |
| ibias | input | 10 uA into the pin, from a source of at least 10 MOhm |
| vdd | supply | 3.0 to 3.6 V analog supply |
| vss | supply | ground of the synthetic capacitor |

## Operating conditions

| quantity | range |
|---|---|
| supply | 3.0 to 3.6 V |
| temperature | -40 to 85 C |
| plate DC level (the reference) | 1.2 to 1.5 V |
| series resistor | 20 kOhm res_high_po (w = 0.35 um, l = 19.1 um) |
| load on the plate | 2 pF |
| bias current | 10 uA |

At power-up c starts at 0 V. A start-up injector in the bias block lifts it until the buffers
work, and a clamp pulls it down if it starts near vdd. Both are cut off in normal operation and
leak at most 0.15 pA into c.

## Performance

Every figure comes from CI on commit c9d087b (`signoff run signoff/ganocap.toml`), with every
bench through the multiplier on one flat extraction of the drawn whole (capacitance only),
over the four corners of the specification (tt; ss at 3.0 V and -40 C and 85 C; ff at 3.6 V
and 85 C) and both reference ends where the row asks for them. Min and max are over the
corners and reference ends, typical is tt. The output noise, which the specification sets on
the schematic, comes from `signoff run signoff/ganocap_schematic.toml` in the same run.

| parameter | condition | min | typical | max | limit | source |
|---|---|---|---|---|---|---|
| K_eff = Ceq/C1 | 10 kHz, C1 at the same corner | 51.12 | 51.28 | 51.46 | 46 to 54 | extracted |
| K_eff, 30 mismatch samples | 10 kHz, C1 at the same corner, tt | 50.34 | | 52.90 | 46 to 54 | extracted |
| impedance phase | 2 to 100 kHz | -91.47 deg | -90.81 to -90.01 deg | -89.97 deg | -96 to -84 deg | extracted |
| impedance phase (stretch) | 2 to 200 kHz | -109.70 deg | -95.27 to -90.01 deg | -89.97 deg | -96 to -84 deg | extracted, not met |
| output noise | 10 Hz to 200 kHz, noiseless reference, exactly 10 uA into ibias | | 39.31 uV | | at most 40 uV | schematic, .noise |
| output noise | the same | | 39.26 uV | | | extracted, .noise |
| spot noise (stretch) | 1 kHz | | 354.4 nV/rtHz | | at most 150 nV/rtHz | extracted, .noise, not met |
| DC error, mean - 3 sigma and mean + 3 sigma | 30 samples, before trim | -15.95 mV | | 14.65 mV | within 20 mV | extracted |
| settling of a 1.2 to 1.5 V step to 0.1% | 1 us edges | 115.6 us | 142.4 us | 180.4 us | at most 250 us | extracted |
| overshoot of that step | | 0% | 0% | 0.0000003% | at most 2% | extracted |
| capacitive charge of the step over C1 | | 51.08 | 51.23 | 51.41 | 46 to 54 | extracted |
| power | 3.3 V, bias current included | | 158.0 uW | | at most 250 uW | extracted |
| least phase margin of every loop | each loop broken with its load in place | 47.38 deg | 51.46 deg | 51.88 deg | at least 45 deg | extracted |
| least phase margin, 30 mismatch samples | tt and ss_cold | 46.47 deg | | 52.34 deg | at least 45 deg | extracted |
| start-up to 0.1% | 10 us and 1 ms supply ramps | 115.5 us | 135.5 us | 174.5 us | at most 500 us | extracted |
| supply rejection | 1 kHz | 61.88 dB | 64.11 to 64.17 dB | 65.21 dB | at least 60 dB | extracted |
| supply rejection | 10 kHz | 44.38 dB | 46.15 to 46.21 dB | 46.49 dB | at least 40 dB | extracted |
| model's -3 dB filter corner against the transistors' | 20 kOhm, 2 pF | +0.11% | +0.11% | +0.17% | within 5% | model |
| model's Gp | | 0.103 nS | 0.143 nS | 0.272 nS | at most 150 nS | model |
| model's plate noise against the transistors' | 20 kOhm, 2 pF, 10 Hz to 200 kHz | +0.41% | +0.62% | +0.77% | within 5% | model |

"Extracted" marks a figure taken on the extraction of the drawn whole, "schematic" one taken
with every block as its schematic, and "model" one from the Verilog-A model. K_eff divides Ceq
by the kit's C1 at the same corner. Ceq itself follows the MIM capacitor's corner: the model
fit below measures 18.3 pF on c at ff_hot and 22.9 pF at ss_hot, so Ceq runs from about 0.92
to 1.15 nF. The least margin of each loop at its worst corner is X1 51.53 degrees (ff_hot), X2
47.38 (ss_cold), W2 49.09 (ff_hot) and the filter loop 89.82 (ff_hot).

The DC error has held at 200 samples as well: `signoff sim signoff/ganocap.toml dc --corner tt
--samples 200` on commit 6e1f900, with U2 still a schematic, gave a mean of 0.32 mV and a sigma
of 4.79 mV at 1.2 V, and 0.32 mV and 4.81 mV at 1.5 V, so mean minus and plus three sigma lay
within 14.8 mV. It has not been repeated on the drawn whole. That error is a gain error of the
reference filter in practice, and the ADC's gain calibration removes it.

ganocap is a capacitor from DC up to the frequency where its impedance turns inductive. That
happens between 220 kHz (ss_hot) and 295 kHz (ss_cold), where X1's output impedance takes over
from Ceq and the plate shows a series resonance (the `ac` bench's f_inductive_khz in the run
above, and the impedance plot). Up to 100 kHz the phase departs from -90 degrees by at most
0.81 degrees at tt and 1.47 degrees over the four corners, and the filter's corner lies at
6.1 kHz (ss_hot) to 9.5 kHz (ff_hot) with the 20 kOhm and 2 pF around it (model bench,
transistors).

| drawn block | area | size |
|---|---|---|
| gcm_core, the passive core | 16,908 um2 | 166 um by 102 um |
| cfoa_node, U1 | 12,007 um2 | 167 um by 72 um |
| cfoa_cap, U2 | 35,905 um2 | 312 um by 115 um |
| gcm_bias, the bias block | 4,571 um2 | 256 um by 18 um |
| ganocap, the whole | 84,816 um2 | 381 um by 222 um |

The areas come from `signoff run` of each block's own configuration and of
signoff/ganocap_top.toml in the same CI run. Each block and the whole pass DRC and LVS there.
C1 sits over U2's resistor array, and the whole still misses the 45,000 um2 footprint budget
(see What is not met).

## Curves

The curves come from the run folders of the CI run above (`make plots` with PLOT_RUN set to
its build/signoff/ganocap folder; the noise plot reads the ganocap_schematic folder beside it,
where the devices keep their names), and each plot names its run.

![Plate impedance at every corner against an ideal 1 nF](impedance.png)

![Step response](step.png)

![Output noise density](noise.png)

![Supply rejection](psrr.png)

![Model against transistors](model.png)

![Layout of the drawn core](gcm_core_layout.png)

![Layout of U1](cfoa_node_layout.png)

![Layout of the bias block](gcm_bias_layout.png)

![Layout of U2](cfoa_cap_layout.png)

![Layout of the whole multiplier](ganocap_layout.png)

## Using ganocap

In a schematic, include the top cell, which includes the cells it instances, and instance it:

    .include cells/ganocap.spice
    xcap vdd 0 ibias plate ganocap

The macro is drawn. Build it with `make gds` (build/gds/ganocap.gds, with the four leaf
blocks inside) and extract it with `signoff extract signoff/ganocap_top.toml ganocap`, which
writes build/extracted/ganocap.spice with the schematic's port order. Include that file ahead
of cells/ganocap.spice, because ngspice keeps the first definition of a subcircuit and ignores
the schematic's. A leaf block is extracted the same way from its own configuration
(`signoff extract signoff/BLOCK.toml BLOCK`).

For a system simulation, the Verilog-A model stands for the whole capacitor. Build it with
`make model` (OpenVAF) and load the OSDI file in your own ngspice deck. The card below holds
the fit at tt:

    .model cap1n ganocap k_eff=49.98 c1=20.55p rnet=-17.77 gp=0.143n in_white=14.5p in_flicker=298p
    + in_rise=1.40e-16 vn_white=35.3n vn_flicker=1.30u
    ncap plate 0 cap1n
    .control
    pre_osdi build/model/ganocap.osdi
    ...
    .endc

The model is Ceq = k_eff c1 in series with rnet, with gp across Ceq. Its noise comes from two
places. The noise on c reaches the plate K times, so the model carries it as a current across
Ceq, and the filter low-passes it. X1's own noise sits in series with the plate as a voltage,
so it passes the filter above the corner. Each source is a sum of the terms below, and the
densities are given as amplitudes (A/rtHz or V/rtHz), so a term's power is the square.

| source | term | power density | fitted from | band |
|---|---|---|---|---|
| current across Ceq | white | in_white^2 | noise on c, with c held by a source | 10 Hz to 200 kHz |
| current across Ceq | flicker | in_flicker^2 / f | the same | the same |
| current across Ceq | rising | in_rise^2 f^2 | the same | the same |
| voltage in series with the plate | white | vn_white^2 | the plate with c held and no plate current | 10 Hz to 200 kHz |
| voltage in series with the plate | flicker | vn_flicker^2 / f | the same | the same |

The rising term is X2's voltage noise driving its own 3.7 pF of Miller caps. Z2 copies that
current into C1, and the twins take back only the part that follows c, so above about 30 kHz
the noise on c grows with f. At the plate the term is flat above the filter corner at
in_rise/(2 pi Ceq), about 22 nV/rtHz at tt, or some 10 uV over the noise band. The model
carries it as a flicker_noise source with exponent -2, which is a noise source only and adds
no capacitance. A noise voltage behind a capacitor would give the same density, but it would
put about K times 3.7 pF (18% of Ceq) across Ceq and move the filter corner. The tests in
tests/test_fit.py compile the model and check both: the noise current follows the three terms,
and the impedance and filter corner are those of the same model without in_rise.

The `model` bench fits every parameter anew at each corner from block runs and writes them to
`ganocap_fit.spice` in its run folder. Each noise fit weighs every point by its own density and
stops if it misses any point of its band by more than 30%. In the run below the fit of the
current misses by 7.6 to 8.1% over the four corners, worst at 10 Hz, the low edge of its band.
On the same spectra white plus flicker alone misses by 20 to 34% from 10 Hz to 100 kHz. The
filter with the
transistors starts from Newton's operating point or, where Newton fails, from a 1 ms
transient, and the bench prints how far the plate still moves in the next 100 us
(filter_drift_mv, 0 mV at every corner below).

The figures below come from the `model` runs of the same CI run of commit c9d087b, with every
block drawn and the filter on the whole extraction; the fit misfits and the density errors
were computed from the spectra those runs wrote. The in_rise column gives that term's density
at 100 kHz.

| corner | k_eff | c1 (pF) | rnet (Ohm) | gp (nS) | in_white (pA/rtHz) | in_flicker at 1 Hz (pA/rtHz) | in_rise at 100 kHz (pA/rtHz) | vn_white (nV/rtHz) | vn_flicker at 1 Hz (nV/rtHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 49.98 | 20.55 | -17.77 | 0.143 | 14.47 | 298.4 | 13.95 | 35.30 | 1296 |
| ss_cold | 49.98 | 22.88 | -7.11 | 0.103 | 12.42 | 263.7 | 14.66 | 28.37 | 1168 |
| ss_hot | 49.97 | 22.92 | -20.13 | 0.161 | 14.68 | 279.7 | 18.04 | 42.52 | 1427 |
| ff_hot | 49.96 | 18.32 | -36.75 | 0.272 | 16.36 | 332.7 | 13.31 | 41.47 | 1411 |

The model's c1 is the capacitance measured on c, not the kit's C1, so k_eff c1 is the
capacitance that the plate shows. The same bench then runs the 20 kOhm, 2 pF filter with the
transistors and with the model, compares their -3 dB corners and integrates the plate noise of
each from 10 Hz to 200 kHz. The model_corner and model_noise rows hold the model to the
transistors within 5%, and model_gp holds gp to 150 nS.

| corner | corner, transistors (kHz) | corner error | noise, transistors (uV) | noise, model (uV) | noise error |
|---|---|---|---|---|---|
| tt | 7.744 | +0.11% | 39.23 | 39.47 | +0.62% |
| ss_cold | 6.490 | +0.11% | 33.77 | 33.90 | +0.41% |
| ss_hot | 6.110 | +0.12% | 41.93 | 42.18 | +0.59% |
| ff_hot | 9.543 | +0.17% | 44.05 | 44.39 | +0.77% |

Before the noise voltage was added, the same filter deck read 37.56 uV at tt against 41.28 uV
from the transistors (commit 3b332be, before the margin change), 9% low, so a simulation with
the noise current alone passed the 40 uV noise limit that the transistors then missed.
The noise voltage adds about 15.5 uV at tt (its fitted density through the filter's high-pass
from 10 Hz to 200 kHz, computed from the card above). Within the band the model's density lies
within 8.1% of the transistors' at every corner and frequency in the run above (worst at 10 Hz,
where it reads high).

The part stops being a capacitor near 220 kHz, where the transistors' plate impedance turns
inductive (between 220 kHz at ss_hot and 295 kHz at ss_cold in the `ac` runs of the same CI
run). A capacitor with a series resistor cannot show that, so the model stays capacitive
above it (model plot). Above that frequency only the 2 pF on the plate holds
charge, so ganocap must sit behind a buffer and is no decoupling capacitor for a switched load.
The model's plate noise also reads low above 200 kHz, where X1's series noise rises (5 to 10%
low at 500 kHz and 23 to 33% low at 1 MHz in the run above).

## Changes from the published multiplier

ganocap starts from the lossless two-CFOA grounded capacitance multiplier of *A new lossless
grounded capacitance multiplier based on two CFOAs* (Section 2). These are the changes and
their reasons.

| change | reason |
|---|---|
| one 3.0 to 3.6 V supply with g5v0d10v5 devices, in place of a split 0.9 V supply in 0.18 um | the microcontroller's analog supply; at 1.8 V a translinear input stage has no common-mode range left for a 1.2 to 1.5 V reference |
| bias currents from one cascode mirror, in place of bias voltages | the bias tracks process and temperature, and one 10 uA bench current sets every stage |
| R1 and R2 rescaled (1 kOhm and 9 kOhm become 20 kOhm and 980 kOhm) and built from equal 140 kOhm units | lower noise and step current at this impedance level; the ratio is set by counting units, so K holds whatever the sheet resistance |
| K held at 50 | offset and noise at the plate grow with K |
| both resistors return to buffered copies of c (W2 and X2) instead of ground | with a ground return C1 would sit at K times the plate voltage, 60 to 75 V for this reference; returned to c, C1 sits at the reference and takes 1/K of the current |

## What is not met

These rows are not met on the drawn whole, with their figure from the same CI run of commit
c9d087b. `signoff/pending` keeps the same list with the reasons.

| row | figure | limit |
|---|---|---|
| footprint | 84,816 um2 | at most 45,000 um2 |
| phase, 2 to 200 kHz (stretch) | -109.70 deg at ss_hot, 1.5 V | -96 to -84 deg |
| spot noise at 1 kHz (stretch) | 354.4 nV/rtHz at tt | at most 150 nV/rtHz |
| Z2 output noise (block budget) | 0.25 to 0.32 pA/rtHz at 1 kHz | at most 0.2 pA/rtHz |
| Z2 offset (block budget) | sigma 3.56 nA at tt | at most 2 nA |

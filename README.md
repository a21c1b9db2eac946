# ganocap

ganocap is a synthetic 1 nF grounded capacitor for the SKY130 process (sky130A, g5v0d10v5
devices on the 3.0 to 3.6 V analog supply). It sits on the reference of a 12-bit SAR ADC,
after a 20 kOhm res_high_po series resistor, so the pair forms the reference's 8 kHz RC
filter in a fraction of the area of a real 1 nF. Two current-feedback op-amps (CFOAs), a
20 pF cap_mim_m3_1 and two res_high_po resistors make the 20 pF look 50 times larger at
the `plate` pin, with K = 1 + R2/R1 set by a ratio of equal resistor units.

The design carries the lossless two-CFOA grounded capacitance multiplier of *A new lossless
grounded capacitance multiplier based on two CFOAs* (Section 2) from a split 1.8 V supply to
one 3.3 V supply. Both resistors return to buffered copies of the capacitor node instead of
ground, so C1 sits at the reference voltage and takes only 1/K of the charging current.

## Block diagram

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

The plate current i flows into X1, and Z1 copies it out of q. W2 and X2 both follow c, so R1
and R2 share i by their ratio: X2 carries i/K, and Z2 copies that share into C1. The plate
then sees Zin = Rnet + 1/(s K C1) with K = 1 + R2/R1 = 50. The bias block (gcm_bias) feeds
both CFOAs from the 10 uA bench current and holds two start-up aids on c: an injector that
lifts c off 0 V and a clamp that pulls it down from near vdd.

## Results

Every figure below comes from the sign-off run that `.ci/run` made on a clean clone of commit
53afc89 (`signoff run signoff/ganocap.toml`, 328 s of simulation on 8 cores, the whole CI
370 s). The corners are those of the specification: tt, ss at 3.0 V and -40 C and 85 C, and ff
at 3.6 V and 85 C, with both reference ends where the row asks for them. The CFOAs and the
bias block are schematics with junction areas and estimated wire loads. The passive core
(gcm_core) is drawn, and every bench simulates its Magic extraction (capacitance only), so
the K and phase rows are extracted figures. The model row compares the Verilog-A model,
fitted from block runs at each corner, with the transistors.

| row | limit | worst over the corners | where | status |
|---|---|---|---|---|
| K_eff at 10 kHz, extracted core | 46 to 54 | 50.96 to 51.23 | ss_cold, ff_hot | met |
| K_eff, 30 mismatch samples | 46 to 54 | 49.54 to 51.95 | tt | met |
| phase, 2 to 100 kHz, extracted core | -96 to -84 deg | -90.70 to -89.74 deg | ss_hot, ss_cold | met |
| phase, 2 to 200 kHz (stretch) | -96 to -84 deg | -99.28 deg | ss_hot, 1.5 V | not met |
| noise, 10 Hz to 200 kHz | at most 40 uV | 41.28 uV | tt | not met |
| spot noise at 1 kHz (stretch) | at most 150 nV/rtHz | 379.3 nV/rtHz | tt | not met |
| DC error, mean +/- 3 sigma of 30 samples | +/-20 mV | -19.51 mV | tt, 1.5 V | met |
| settling of the 1.2 to 1.5 V step to 0.1% | at most 250 us | 179.8 us | ss_hot | met |
| overshoot of that step | at most 2% | 0.0% | every corner | met |
| k_tran, capacitive charge over C1 | 46 to 54 | 51.03 at tt, 50.91 to 51.19 | every corner | met |
| power at 3.3 V | at most 250 uW | 158.1 uW | tt | met |
| least phase margin of every loop | at least 45 deg | 47.29 deg (X2) | ss_cold | met |
| least phase margin, 30 mismatch samples at tt and ss_cold | at least 45 deg | 45.79 deg | tt | met |
| start-up from a 10 us or 1 ms ramp | at most 500 us | 172.5 us | ss_hot | met |
| supply rejection at 1 kHz and 10 kHz | at least 60 and 40 dB | 60.89 and 44.31 dB | ss_hot, 1.5 V | met |
| model filter corner against the transistors | +/-5% | +0.09 to +0.13% | every corner | met |
| model's parallel conductance Gp | at most 150 nS | 0.097 to 0.170 nS | every corner | met |

The DC error row holds at 200 samples too. `make dc200` on commit 9c9077d, at tt (the row's
worst corner at 30 samples), gives these figures. Its cells differ from 53afc89 only in W2's
degeneration, which the 30-sample row does not move (-19.51 mV on both).

| reference | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| 1.2 V | -0.17 mV | 5.59 mV | -16.95 mV | 16.60 mV |
| 1.5 V | -0.18 mV | 5.60 mV | -16.97 mV | 16.61 mV |

The 30-sample figure (-19.51 mV) sits closer to the limit than the 200-sample one because its
mean happens to fall 1.6 mV low. The largest shares of the sigma are the Z2 copy offset (K times
4.2 nA through the 20 kOhm source, about 4.2 mV), the Z1 copy offset and the difference of the
W2 and X2 offsets.

Drawing the core moved K_eff up by 0.40 to 0.50 (0.8 to 1.0%) and the phase at 100 kHz by
+0.02 to +0.03 degrees at every corner and reference end. Most of the K step is the wiring
capacitance that the extraction puts on c (238 fF on the whole core, 164 fF of it from c to
vss), which C1 does not count. These figures come from `signoff sim signoff/ganocap.toml ac
--corner tt,ss_cold,ss_hot,ff_hot --samples 0`, run once with `--schematic` and once without,
on commit 9c9077d (W2 at lrp = lrn = 20). The extracted K of 53afc89 spans the same 50.96 to
51.23. In the sign-off run of 53afc89 the plate impedance turns inductive between 229 kHz (ss_hot) and
287 kHz (ss_cold), so ganocap is a capacitor up to about 230 kHz.

The project's own rows hold the start-up cases, the large-signal recovery and the blocks to
their budgets. After every start-up run, in 10 mismatch samples at ss_cold too, the plate ends
within 14 mV of the reference with c on the plate, and a 10 mV step then shows K from 49.1 to
52.3. After 200 ns current pulses of 300 uA into w2 and q and 30 uA into x2, w2 and x2 are
back within 0.33 mV of c 25 us later at every corner, and at the crossing of slow devices with
low resistance at 85 C (signoff/ganocap_crossing.toml). Every X, W and Z device keeps at least
351 mV of Vds - Vdsat over the reference range at ss_cold. The Z2 mirror's gain lies within
0.03% of 1, but its noise (0.27 to 0.37 pA/rtHz at 1 kHz against 0.2), its quiescent offset
(4.2 nA sigma against 2 nA) and X2's output resistance at 200 kHz (12.7 kOhm at ss_hot against
10 kOhm) miss their budget lines. The corners were crossed once outside CI (fast devices at
3.0 V, slow devices at 3.6 V, and the passives skewed against the transistors). There the
recovery row first failed with slow devices, low resistance and 85 C, W2's degeneration was
raised for it, and on the final design every row held at every crossing but z2_noise, as
doc/crossings.md records. `signoff/pending` lists every row and
part that is not met or not built, with its reason.

The Verilog-A model (model/ganocap.va) is a capacitor K_eff C1 in series with Rnet, with Gp
across the capacitor, a noise current across it (the noise on c, which the filter low-passes)
and a noise voltage in series with the plate (X1's own noise, which it does not). The `model` bench fits each parameter from block runs at
the same corner (the core's ratio, both Z mirror gains, X1's output resistance, the delays of
the chain, the conductance and noise on c) and then runs the 20 kOhm, 2 pF filter with the
transistors and with the model. The model reads K 50.90 to 51.16 at 10 kHz against 50.96 to
51.23 for the transistors, and its filter corner lies within 0.14% of theirs.
doc/datasheet.md has the curves and explains how to use the model.

The drawn core (doc/gcm_core_layout.png) takes 16,296 um2 (about 160 um by 102 um), passes
Magic's and KLayout's DRC and netgen's LVS, and holds R2/R1 at 49.00 at tt, ss_cold and ff_hot
(`signoff run signoff/gcm_core.toml`, SIGNOFF PASS in the same CI run).


## Pins

| pin | direction | range |
|---|---|---|
| plate | inout | 1.2 to 1.5 V DC, 2 pF load, fed through 20 kOhm |
| ibias | input | 10 uA into the pin |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground of the synthetic capacitor |

## Blocks

| block | file | ports | what it does |
|---|---|---|---|
| bias | cells/gcm_bias.spice, layout/gcm_bias.py | vdd vss ibias c ibx1 ibm1 ibx2 ibm2 ibw2 | cascode mirror from the 10 uA bench current, five 1 uA sinks, start-up injector and clamp on c, drawn |
| input buffer | cells/cfoa_input.spice | vdd vss y x fb gp gn vcp vcn ib | class-AB follower from Y to X: PMOS-input folded cascode, floating class-AB control, cascoded common-source output pair with poly degeneration |
| mirror | cells/cfoa_mirror.spice | vdd vss gp gn vcp vcn z ib | cascoded 1:1 copy of the output pair into Z; makes the cascode gates for both |
| output buffer | cells/cfoa_output.spice | vdd vss z w fb vcp vcn ib | the input buffer used from Z to W |
| node CFOA (U1) | cells/cfoa_node.spice, layout/cfoa_node.py | vdd vss y x fbx z ibx ibm | X1 and its Z1 copy, with their sizes, and X1's Miller caps; no W stage; drawn |
| capacitor CFOA (U2) | cells/cfoa_cap.spice | vdd vss y x fbx z w fbw ibx ibm ibw | X2, its Z2 copy and W2, with their sizes |
| passive core | cells/gcm_core.spice, layout/gcm_core.py | plate x1 c q x2 w2 vdd vss | Rx1, C1, the two Miller twins, and R1 and R2 from 28 equal half units in an ABBA array, drawn |
| multiplier | cells/ganocap.spice | vdd vss ibias plate | bias, U1, U2 and the core |

The buffers' feedback inputs (fb) are ports so that the stability bench can break each loop in
place; ganocap ties them to their outputs. X2's Miller caps carry a current that Z2 would copy
into C1, so two twin caps of the same size sit on c to take it back, one to each rail that its
partner's inner node follows. Both sizes come from one parameter, wc_x2 in
cells/gcm_miller.spice, which the layout script reads too.

## Set-up

The project needs ngspice 45, OpenVAF, Magic and netgen, the sky130A PDK under `$PDK_ROOT`, Python 3
with numpy, scipy, pytest and the klayout package, and the `signoff` command installed on the
machine. `signoff` is the
project's sign-off tool: it runs every bench at every corner and holds each figure to the
specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in `signoff/pending`.

    python3 -m pip install numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 klayout==0.30.12
    make check

`make check` runs the measurement tests, draws every drawn block (`make gds`, into build/gds/), compiles
the model (`make model`, into build/model/) and runs
`signoff run` on every configuration in `signoff/`; it is also what CI runs (`.ci/run`).
`make sim` runs every bench at the typical corner and prints its figures, and
`make sim CORNER=ss_cold` runs another corner. `make dc200` runs the DC error over 200
mismatch samples, `make crossings` the corner crossings of doc/crossings.md, and
`make layout-png` redraws the layout pictures (doc/*_layout.png). `make plots` redraws the datasheet's curves
from the run folders of a sign-off run (matplotlib 3.11.2, which the target installs).

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one block a file: gcm_bias, cfoa_input, cfoa_mirror, gcm_core (leaf blocks), cfoa_output, cfoa_node, cfoa_cap, ganocap, and gcm_miller (the shared Miller cap size) |
| layout/ | one klayout.db script for each drawn block (gcm_core, cfoa_node, gcm_bias), the module of device shapes that they share (devices.py), and the script that renders their PNGs |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/ |
| meas/ | measurement code that the benches run after ngspice (phase, noise, step, loop margin), and the model fit |
| model/ | the Verilog-A model of the plate |
| tests/ | pytest tests of the measurement code, with generated inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (ganocap; gcm_core, cfoa_node and gcm_bias for the drawn blocks alone; ganocap_crossing for the one corner crossing kept as a row; ganocap_schematic for the rows that read inside a device), the locked limits of the specification and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | the datasheet and its plots (with their generator), the design review table, the record of design failures and the crossings |

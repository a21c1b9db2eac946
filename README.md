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

Every figure below comes from CI on commit c9d087b: `signoff run signoff/ganocap.toml`, which
simulates each bench through the multiplier on one flat Magic extraction of the drawn whole
(capacitance only: the four blocks, the wires between them and C1 over U2's resistor array), at
the corners of the specification (tt, ss at 3.0 V and -40 C and 85 C, and ff at 3.6 V and
85 C) and both reference ends where the row asks for them. The noise row, which the
specification sets on the schematic, comes from `signoff run signoff/ganocap_schematic.toml`
in the same run, with exactly 10 uA into ibias. The model rows compare the Verilog-A model,
fitted from block runs at each corner, with the transistors. The sign-off itself is `signoff
run` in CI, whose last line per configuration is the verdict.

| row | limit | worst over the corners | where | status |
|---|---|---|---|---|
| K_eff at 10 kHz, Ceq over C1 at the same corner | 46 to 54 | 51.12 to 51.46 | ss_cold 1.2 V, ff_hot 1.5 V | met |
| K_eff, 30 mismatch samples at tt | 46 to 54 | 50.34 to 52.90 | tt | met |
| phase, 2 to 100 kHz | -96 to -84 deg | -91.47 to -89.97 deg | ff_hot 1.5 V | met |
| phase, 2 to 200 kHz (stretch) | -96 to -84 deg | -109.70 deg | ss_hot 1.5 V | not met |
| noise, 10 Hz to 200 kHz, schematic | at most 40 uV | 39.31 uV | tt | met |
| spot noise at 1 kHz (stretch) | at most 150 nV/rtHz | 354.4 nV/rtHz | tt | not met |
| DC error, mean +/- 3 sigma of 30 samples | +/-20 mV | -15.95 to 14.65 mV | ss_cold, 1.5 V | met |
| settling of the 1.2 to 1.5 V step to 0.1% | at most 250 us | 180.4 us | ss_hot | met |
| overshoot of that step | at most 2% | 0.0000003% | ss_hot | met |
| k_tran, capacitive charge over C1 | 46 to 54 | 51.08 to 51.41 | ss_cold, ff_hot | met |
| power at 3.3 V | at most 250 uW | 158.0 uW | tt | met |
| least phase margin of every loop, broken with its load in place | at least 45 deg | 47.38 deg (X2) | ss_cold | met |
| least phase margin, 30 mismatch samples at tt and ss_cold | at least 45 deg | 46.47 deg | ss_cold | met |
| start-up from a 10 us or 1 ms ramp | at most 500 us | 174.5 us | ss_hot | met |
| supply rejection at 1 kHz | at least 60 dB | 61.88 dB | ss_hot, 1.5 V | met |
| supply rejection at 10 kHz | at least 40 dB | 44.38 dB | ss_hot, 1.5 V | met |
| model's filter corner against the transistors' | within 5% | +0.11 to +0.17% | ff_hot | met |
| model's Gp | at most 150 nS | 0.27 nS | ff_hot | met |
| model's plate noise against the transistors' | within 5% | +0.41 to +0.77% | ff_hot | met |

K_eff divides Ceq by the kit's C1 at the same corner. Ceq itself follows the MIM capacitor's
corner: the model fit measures 18.3 pF on c at ff_hot and 22.9 pF at ss_hot, so Ceq runs from
about 0.92 to 1.15 nF. The noise row on the extraction reads 39.26 uV in the same run. Each
loop is broken at its feedback gate with a series voltage and a shunt current injection
(Middlebrook's double injection), so the driving output carries the gate and its wiring; the
least margin of each loop is X1 51.53, X2 47.38, W2 49.09 and the filter loop 89.82 degrees.

What is not met has a row in `signoff/pending` with its reason: the two stretch rows above,
the Z2 mirror's noise and offset budget lines, and the footprint goal.

At 200 samples, `signoff sim signoff/ganocap.toml dc --corner tt --samples 200` (what `make
dc200` runs) gave these figures on commit 6e1f900, with U2 still a schematic. It has not been
repeated on the whole extraction.

| reference | mean | sigma | mean - 3 sigma | mean + 3 sigma |
|---|---|---|---|---|
| 1.2 V | 0.32 mV | 4.79 mV | -14.05 mV | 14.70 mV |
| 1.5 V | 0.32 mV | 4.81 mV | -14.10 mV | 14.75 mV |

The largest shares of the sigma are the Z2 copy offset (K times 2.7 nA through the 20 kOhm
source, about 2.7 mV), the Z1 copy offset and the difference of the W2 and X2 offsets.

The plate impedance turns inductive between 220 kHz (ss_hot) and 295 kHz (ss_cold), where
X1's output impedance takes over from Ceq (the `ac` bench's f_inductive_khz). The phase falls
steeply ahead of that turn, which is why the phase to 200 kHz misses its stretch row at ss_hot.

The project's own rows hold the start-up cases, the large-signal recovery and the blocks to
their budgets. After every start-up run (in 10 mismatch samples at ss_cold too) the plate ends
within 12.7 mV of the reference with c on the plate, and a 10 mV step then shows K from 49.93
to 52.77. After 200 ns current pulses of 300 uA into w2 and q and 30 uA into x2, w2 and x2 are
back within 0.60 mV of c 25 us later at every corner. Every X, W and Z device keeps at least
370 mV of Vds - Vdsat over the reference range at ss_cold (signoff/ganocap_schematic.toml, which
reads inside the schematic devices). The Z2 mirror's gain lies within 0.03% of 1,
but its noise (0.25 to 0.32 pA/rtHz at 1 kHz against 0.2) and its offset (3.56 nA sigma at tt
against 2 nA) miss their budget lines. The corners were crossed once outside CI, on an earlier
design (doc/crossings.md).

The Verilog-A model (model/ganocap.va) is a capacitor K_eff C1 in series with Rnet, with Gp
across the capacitor, a noise current across it (the noise on c, which the filter low-passes)
and a noise voltage in series with the plate (X1's own noise, which it does not). The `model`
bench fits each parameter from block runs at the same corner (the core's ratio, both Z mirror
gains, X1's output resistance, the delays of the chain, the conductance and noise on c, and
X1's noise at the plate with c held) and then runs the 20 kOhm, 2 pF filter with the
transistors and with the model, at every corner. doc/datasheet.md explains how to use the
model.

| drawn block | area | size | configuration |
|---|---|---|---|
| gcm_core (doc/gcm_core_layout.png) | 16,908 um2 | 166 um by 102 um | signoff/gcm_core.toml: R2/R1 of the extracted array |
| cfoa_node (doc/cfoa_node_layout.png) | 12,007 um2 | 167 um by 72 um | signoff/cfoa_node.toml: Z1 copy error |
| cfoa_cap (doc/cfoa_cap_layout.png) | 35,905 um2 | 312 um by 115 um | signoff/cfoa_cap.toml: Z2 copy gain |
| gcm_bias (doc/gcm_bias_layout.png) | 4,571 um2 | 256 um by 18 um | signoff/gcm_bias.toml: least sink current |
| ganocap, the whole (doc/ganocap_layout.png) | 84,816 um2 | 381 um by 222 um | signoff/ganocap_top.toml: K_eff at 10 kHz 51.12 to 51.46 at tt, ss_cold and ff_hot, and the area goal (missed) |

Each leaf passes Magic's and KLayout's DRC and netgen's LVS in its own configuration, which
also extracts it and runs one row on that block alone at tt, ss_cold and ff_hot. The whole
passes DRC and LVS in signoff/ganocap_top.toml, and ganocap_open, which every bench simulates,
is matched by the extraction of each run. In the whole, C1 sits over U2's resistor array, the
bias block lies between U2 and the core below and U1 above, and the wires between the blocks
run on met3 tracks and met4 drops. The whole misses its 45,000 um2 footprint budget
(doc/failures.md, Drawn top). The areas come from the same CI run.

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
| input buffer | cells/cfoa_input.spice | vdd vss y x fb gp gn vcp vcn ib sp sn kp kn | class-AB follower from Y to X: PMOS-input folded cascode, floating class-AB control, cascoded common-source output pair; its degeneration and class-AB stack resistors (sp, sn, kp, kn to the rails) are drawn by the block that holds it |
| mirror | cells/cfoa_mirror.spice | vdd vss gp gn vcp vcn z ib sp sn | cascoded 1:1 copy of the output pair into Z, degenerated from sp and sn like the pair; makes the cascode gates for both |
| output buffer | cells/cfoa_output.spice | vdd vss z w fb vcp vcn ib | the input buffer used from Z to W, with its own 30 um resistor units |
| node CFOA (U1) | cells/cfoa_node.spice, layout/cfoa_node.py | vdd vss y x fbx z ibx ibm | X1 and its Z1 copy, with their sizes, and X1's Miller caps; no W stage; drawn |
| capacitor CFOA (U2) | cells/cfoa_cap.spice, layout/cfoa_cap.py | vdd vss y x fbx z w fbw ibx ibm ibw | X2, its Z2 copy and W2, with their sizes, X2's and W2's Miller caps, and the 1 MOhm strings of 50 um units; drawn |
| passive core | cells/gcm_core.spice, layout/gcm_core.py | plate x1 c q x2 w2 vdd vss | Rx1, C1, the two Miller twins, and R1 and R2 from 28 equal half units in an ABBA array, drawn |
| multiplier | cells/ganocap.spice, layout/ganocap.py | vdd vss ibias plate | ganocap_open (bias, U1, U2 and the core, each loop's two ends on separate pins) and ganocap around it, whose four joins close the loops; drawn |

The buffers' feedback inputs (fb) are ports so that the stability bench can break each loop in
place; ganocap ties them to their outputs. X2's Miller caps carry a current that Z2 would copy
into C1, so two twin caps of the same size sit on c to take it back, one to each rail that its
partner's inner node follows. Their sizes come from cells/gcm_miller.spice (wcp_x2 for the cap
to pt and its twin to vdd, wcn_x2 for the cap to f2 and its twin to vss), which the layout
script reads too.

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
| cells/ | one block a file: the drawn leaves gcm_bias, cfoa_node, cfoa_cap and gcm_core, the stages they instance (cfoa_input, cfoa_mirror, cfoa_output), the top ganocap, and gcm_miller (the shared Miller cap sizes) |
| layout/ | one klayout.db script for each drawn block (gcm_core, cfoa_node, cfoa_cap, gcm_bias) and for the top (ganocap), the module of device shapes that they share (devices.py), and the script that renders their PNGs; cfoa_cap.py uses U1's reader and row drawing from cfoa_node.py |
| benches/ | ngspice decks, one for each bench of the configurations in signoff/ |
| meas/ | measurement code that the benches run after ngspice (phase, noise, step, loop margin), and the model fit |
| model/ | the Verilog-A model of the plate |
| tests/ | pytest tests of the measurement code, with generated inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the configurations (ganocap; gcm_core, cfoa_node, cfoa_cap and gcm_bias for the drawn blocks alone; ganocap_top for the drawn macro; ganocap_crossing for the one corner crossing kept as a row; ganocap_schematic for the noise row on the schematic and the rows that read inside a device; blocks.corners.toml, the three corners that the drawn blocks' configurations include), the locked limits of the specification and the pending list |
| crossings/ | the configuration of the corner crossings, run outside CI |
| doc/ | the datasheet and its plots (with their generator), the design review table, the record of design failures and the crossings |

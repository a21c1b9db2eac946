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

| pin | direction | range |
|---|---|---|
| plate | inout | 1.2 to 1.5 V DC, 2 pF load, fed through 20 kOhm |
| ibias | input | 10 uA into the pin |
| vdd | supply | 3.0 to 3.6 V |
| vss | supply | ground of the synthetic capacitor |

## Blocks

| block | file | ports | what it does |
|---|---|---|---|
| bias | cells/gcm_bias.spice | vdd vss ibias c ibx1 ibm1 ibx2 ibm2 ibw2 | cascode mirror from the 10 uA bench current, five 1 uA sinks, start-up injector and clamp on c |
| input buffer | cells/cfoa_input.spice | vdd vss y x fb gp gn vcp vcn ib | class-AB follower from Y to X: PMOS-input folded cascode, floating class-AB control, cascoded common-source output pair with poly degeneration |
| mirror | cells/cfoa_mirror.spice | vdd vss gp gn vcp vcn z ib | cascoded 1:1 copy of the output pair into Z; makes the cascode gates for both |
| output buffer | cells/cfoa_output.spice | vdd vss z w fb vcp vcn ib | the input buffer used from Z to W |
| CFOA | cells/cfoa.spice | vdd vss y x fbx z w fbw ibx ibm ibw | the three stages, sized by instance parameters |
| multiplier | cells/ganocap.spice | vdd vss ibias plate | bias, U1, U2, C1, R1, R2 and Rx1 |

The buffers' feedback inputs (fb) are ports so that the stability bench can break each loop in
place; ganocap ties them to their outputs. X2's Miller caps carry a current that Z2 would copy
into C1, so two caps of the same size sit on c to take it back.

## Results

Every figure below comes from one `signoff run signoff/ganocap.toml` of commit a7f85f3
(2026-12-25), on the schematic netlists with junction areas and estimated wire loads, at the
four corners of the specification (tt; ss at 3.0 V and -40 C and 85 C; ff at 3.6 V and 85 C)
and both reference ends where the row asks for them. The whole run took 2 min 25 s on 8 cores.
No layout is drawn yet and no figure comes from the model.

| row | limit | worst over the corners | where | status |
|---|---|---|---|---|
| K_eff at 10 kHz | 46 to 54 | 50.57 to 50.75 | every corner | met |
| phase, 2 to 100 kHz | -96 to -84 deg | -90.67 to -89.87 deg | ss_hot, ss_cold | met |
| phase, 2 to 200 kHz (stretch) | -96 to -84 deg | -93.71 to -89.87 deg | ss_hot, ss_cold | met |
| noise, 10 Hz to 200 kHz | at most 40 uV | 41.97 uV | tt | not met |
| spot noise at 1 kHz (stretch) | at most 150 nV/rtHz | 391.9 nV/rtHz | tt | not met |
| DC error, mean +/- 3 sigma of 30 samples | +/-20 mV | 16.63 mV | tt, 1.5 V | met |
| settling of the 1.2 to 1.5 V step to 0.1% | at most 250 us | 178.4 us | ss_hot | met |
| overshoot of that step | at most 2% | 0.0% | every corner | met |
| k_tran, capacitive charge over C1 | 46 to 54 | 50.62 at tt, 50.54 to 50.73 | every corner | met |
| power at 3.3 V | at most 250 uW | 154.6 uW | tt | met |
| least phase margin of every loop | at least 45 deg | 45.9 deg (X2) | ss_cold | met |
| start-up from a 10 us or 1 ms ramp | at most 500 us | 174.5 us | ss_hot | met |
| model filter corner | +/-5% | not built | | not met |

The project's own rows hold the start-up cases and the blocks to their budgets. After every
start-up run the plate ends within 0.07 mV of the reference with c on the plate, and a 10 mV
step then shows K from 50.52 to 50.69; with c held at vdd until the bias arrives the plate
settles in at most 166 us. Every X, W and Z device keeps at least 351 mV of Vds - Vdsat over
the reference range at ss_cold. The clamp starts at 1.64 V at ss_cold and 2.45 V at ff_hot,
and the injector and clamp leak at most 0.15 pA into c at 1.5 V. The Z2 mirror's gain lies
within 0.6% of 1 with at most 4.7 ns of delay at 100 kHz, but its noise (0.28 to 0.38 pA/rtHz
at 1 kHz against 0.2) and its quiescent offset (4.3 nA sigma against 2 nA) miss their budget
lines. `signoff/pending` lists every row and part that is not met or not built, with its reason.

## Set-up

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the `signoff` command installed on the machine. `signoff` is the
project's sign-off tool: it runs every bench at every corner and holds each figure to the
specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in `signoff/pending`.

    python3 -m pip install numpy==2.4.6 scipy==1.17.1 pytest==9.2.0 klayout==0.30.12
    make check

`make check` runs the measurement tests and `signoff run` on every configuration in
`signoff/`; it is also what CI runs (`.ci/run`). `make sim` runs every bench at the
typical corner and prints its figures, and `make sim CORNER=ss_cold` runs another corner.

## Layout of the repository

| path | contents |
|---|---|
| cells/ | one block a file: gcm_bias, cfoa_input, cfoa_mirror (leaf blocks), cfoa_output, cfoa, ganocap |
| benches/ | ngspice decks, one for each bench of signoff/ganocap.toml |
| meas/ | measurement code that the benches run after ngspice (phase, noise, step, loop margin) |
| tests/ | pytest tests of the measurement code, with generated inputs in tests/cases/ |
| signoff/ | the configuration, the locked limits of the specification and the pending list |
| doc/ | the design review table and the record of design failures |

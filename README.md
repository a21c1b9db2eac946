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

## Results

RESULTS_TABLE

## Set-up

The project needs ngspice 45, the sky130A PDK under `$PDK_ROOT`, Python 3 with numpy,
scipy and pytest, and the `signoff` command installed on the machine. `signoff` is the
project's sign-off tool: it runs every bench at every corner and holds each figure to the
specification, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list in `signoff/pending`.

    python3 -m pip install numpy==2.4.6 scipy==1.17.1 pytest==9.2.0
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

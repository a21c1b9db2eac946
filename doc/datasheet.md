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
voltage and takes only 1/K of the charging current; the CFOAs carry the rest.

## Pins

| pin | direction | description |
|---|---|---|
| plate | inout | the synthetic capacitor; 1.2 to 1.5 V DC, fed through 20 kOhm, loaded by the ADC buffer's 2 pF |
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

SPEC_TABLE

The CFOAs and the bias block are schematics with junction areas and estimated wire loads, and
the passive core is drawn and extracted (capacitance only). "Extracted" marks a figure taken
with the extracted core, "schematic" one that the specification takes on the schematic, and
"model" one from the Verilog-A model.

PERFORMANCE_NOTES

## Curves

![Plate impedance at every corner against an ideal 1 nF](impedance.png)

![Step response](step.png)

![Output noise density](noise.png)

![Supply rejection](psrr.png)

![Model against transistors](model.png)

![Layout of the drawn core](gcm_core_layout.png)

## Using ganocap

In a schematic, instance the top cell and include its cells:

    .include cells/cfoa_output.spice
    .include cells/cfoa_node.spice
    .include cells/cfoa_cap.spice
    .include cells/ganocap.spice
    .include cells/gcm_bias.spice
    .include cells/cfoa_input.spice
    .include cells/cfoa_mirror.spice
    .include cells/gcm_core.spice
    xcap vdd 0 ibias plate ganocap

For the drawn core, build it with `make gds` and extract it with
`signoff extract signoff/gcm_core.toml gcm_core`, which writes build/extracted/gcm_core.spice
with the schematic's port order. Include that file in place of cells/gcm_core.spice.

For a system simulation, the Verilog-A model stands for the whole capacitor. Build it with
`make model` (OpenVAF) and load the OSDI file in your own ngspice deck:

MODEL_USAGE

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

NOT_MET

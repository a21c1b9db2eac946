# Crossings

ganocap is signed off at four corners (tt, ss_cold, ss_hot and ff_hot). Each skewed corner ties
a device skew to one supply end and one passive skew. Slow devices always meet the low supply
and high resistance and capacitance, and fast devices the high supply and low resistance and
capacitance. A crossing is a combination that the corners never form, such as fast devices at
the low supply or passives skewed against the transistors. We run the crossings once, outside
CI, on the shortest bench of each block, to find out whether a corner hides a worse case. The
corners count as closed only after these runs.

We chose these crossings for the following reasons:

- Fast devices at 3.0 V and 85 C pair the most leakage and the fastest loops with the least
  supply headroom.
- Slow devices at 3.6 V and -40 C pair the highest thresholds with the highest supply, which
  moves the clamp and every bias point that follows vdd.
- Low resistance and capacitance with slow devices, and high with fast devices, move R2's RC
  line, the Miller caps and the core's twins against the speed of the loops that they load.
  These two ran at both temperature ends, because the loop margins and the bias currents move
  with temperature.

## Crossings and runs

| crossing | process | vdd (V) | temp (C) | res, cap | signoff options |
|---|---|---|---|---|---|
| ff_3v0_85c | ff | 3.0 | 85 | low | `--corner ff_hot --at vdd=3.0` |
| ss_3v6_m40c | ss | 3.6 | -40 | high | `--corner ss_cold --at vdd=3.6` |
| ss_lowrc_m40c | ss | 3.0 | -40 | low | `--corner ss_lowrc` |
| ss_lowrc_85c | ss | 3.0 | 85 | low | `--corner ss_lowrc --at temp=85` |
| ff_highrc_85c | ff | 3.6 | 85 | high | `--corner ff_highrc` |
| ff_highrc_m40c | ff | 3.6 | -40 | high | `--corner ff_highrc --at temp=-40` |

The corners ss_lowrc and ff_highrc are defined in crossings/crossings.toml, which includes
signoff/ganocap.toml with all its benches and rows. It sits outside signoff/ because `make check`
runs every configuration there. Both corners hold vref at 1.35 V like the others.

Every figure below comes from one `make crossings` on commit b1303e5, whose cells, benches
and measurement scripts are those of 9c9077d. The target makes one run for each crossing and
bench, with its own run folder:

    signoff sim crossings/crossings.toml BENCH OPTIONS --at vref=1.2,1.5 --samples 0 -j 3 \
      --out build/crossings/CROSSING/BENCH

Every bench that reads vref ran at both reference ends (1.2 V and 1.5 V). The bias bench does
not read it and ran once, without `--at vref`. With `--samples 0` the mismatch rows are left
out (see "Not run" below). Every operating point converged. Some runs of ac, dc, psrr,
recover and stab needed true gmin stepping after dynamic gmin stepping failed, and none fell
back to a transient operating point.

The first crossing runs, on an earlier design, read buffer_pm_w2 from numerical noise at -40 C
because the buffer_loop bench fed each broken loop through 1 F. The bench was mended before
these runs and now reads 55.3195 deg at ss_lowrc_m40c.

## Summary

Every row is met at every crossing except two. z2_noise is missed at every crossing with 0.27
to 0.38 pA/rtHz against 0.2 pA/rtHz (0.27 to 0.37 pA/rtHz at the configured corners), and
signoff/pending lists it. recover is missed at ss_lowrc_85c with the reference at 1.5 V. There
W2 is still in a limit cycle 25 us after the test pulse, and w2 sits up to 606.297 mV from c
against a limit of 20 mV ("W2 after a pulse at ss_lowrc_85c" below). Everywhere else c stays
within 0.11 mV of the plate at every operating point, start-up ends in a working capacitor from
every start, and K stays between 50.88 and 51.24.

We ran the same benches at the four configured corners for comparison, with the same options
and on the same commit:

    signoff sim crossings/crossings.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot \
      --at vref=1.2,1.5 --samples 0 -j 3 --out build/reference/BENCH

This covered all eleven benches, and bias without `--at vref`. These reference runs miss only
rows that signoff/pending lists: z2_noise, rx2 (12770.5 Ohm at ss_hot and 1.5 V) and the
stretch row phase_wide_low (-99.8734 deg at ss_hot and 1.5 V). They read both reference ends
and not 1.35 V, so a few figures differ slightly from the sign-off run in README. The stab
bench, for example, reads 47.1836 deg at ss_cold and 1.2 V here and 47.29 deg at 1.35 V there.

The rows below come out worse at a crossing than at any configured corner, where worse means
nearer a limit:

| row | limit | worst configured corner | worst crossing |
|---|---|---|---|
| injector_release (bias) | 0.5 to 1 V | 0.8894932 (ss_cold) | 0.8894933 (ss_3v6_m40c) |
| clamp_threshold (bias) | >= 1.6 V | 1.637407 (ss_cold) | 1.63659 (ss_lowrc_m40c) |
| clamp_current (bias) | >= 1 uA | 3.37854 (ff_hot) | 3.3395 (ff_highrc_85c) |
| rw2 (buffer) | <= 200 Ohm | 14.3487 (ff_hot, 1.5 V) | 19.3217 (ss_lowrc_85c, 1.5 V) |
| buffer_pm_x1 (buffer_loop) | >= 45 deg | 58.5978 (ff_hot, 1.2 V) | 58.2425 (ss_lowrc_85c, 1.2 V) |
| buffer_pm_x2 (buffer_loop) | >= 45 deg | 50.5014 (tt, 1.2 V) | 49.5139 (ff_3v0_85c, 1.2 V) |
| buffer_pm_w2 (buffer_loop) | >= 45 deg | 55.4466 (ff_hot, 1.2 V) | 55.0984 (ss_lowrc_85c, 1.2 V) |
| z2_noise (mirror) | <= 0.2 pA/rtHz | 0.372259 missed (ff_hot, 1.2 V) | 0.381567 missed (ss_lowrc_85c, 1.5 V) |
| z1_copy (mirror_z1) | <= 2 % | 0.028294 (ff_hot, 1.2 V) | 0.127065 (ff_highrc_85c, 1.2 V) |
| recover (recover) | <= 20 mV | 0.328205 (ff_hot, 1.2 V) | 606.297 missed (ss_lowrc_85c, 1.5 V) |
| k_eff (ac) | 46 to 54 | 51.234 (ff_hot, 1.2 V) | 51.2408 (ss_lowrc_85c, 1.5 V) |
| phase_low (ac) | -96 to -84 deg | -90.7861 (ss_hot, 1.5 V) | -90.9768 (ff_3v0_85c, 1.5 V) |
| phase_high (ac) | -96 to -84 deg | -89.7778 (ss_cold, 1.2 V) | -89.4882 (ff_highrc_85c, 1.2 V) |
| phase_wide_high (ac) | -96 to -84 deg | -89.7778 (ss_cold, 1.2 V) | -88.3715 (ff_highrc_85c, 1.5 V) |
| psrr_1k (psrr) | >= 60 dB | 60.8858 (ss_hot, 1.5 V) | 60.7973 (ff_highrc_85c, 1.2 V) |
| stability (stab) | >= 45 deg | 47.1836 (ss_cold, 1.2 V) | 46.9907 (ff_3v0_85c, 1.2 V) |
| startup (startup) | <= 500 us | 177.5 (ss_hot, 1.5 V) | 189.5 (ff_highrc_85c, 1.5 V) |
| startup_plate (startup) | -20 to 20 mV | 0.0175537 (ff_hot, 1.2 V) | 0.0280795 (ff_highrc_85c, 1.2 V) |
| startup_k_low (startup) | >= 46 | 50.8929 (ss_cold, 1.2 V) | 50.883 (ff_highrc_m40c, 1.5 V) |
| startup_k_high (startup) | <= 54 | 51.1494 (ff_hot, 1.5 V) | 51.1567 (ss_lowrc_85c, 1.5 V) |
| startup_c_at_vdd (startup) | <= 500 us | 167.248 (ss_hot, 1.2 V) | 205.5 (ff_highrc_85c, 1.2 V) |

Most of these move a figure that sits far from its limit, such as startup_c_at_vdd (205.5 us
against 500 us) or z1_copy (0.127% against 2%), and injector_release differs only in its
seventh digit. Besides the recover miss, four rows lose margin that matters.

X2's margin is the one to watch. In the stab bench fast devices at 3.0 V take 6.1 degrees off
X2's loop against ff_hot at 3.6 V (53.115 deg), which leaves 1.99 degrees to the limit before
mismatch. The stability_mismatch row runs at tt and ss_cold only, so no mismatch run covers this
case. X2's own loop bench shows the same trend (buffer_pm_x2 49.5139 deg at ff_3v0_85c against
50.5014 deg at tt). psrr_1k keeps 0.80 dB to its limit at ff_highrc_85c, and clamp_threshold
keeps 36.6 mV at ss_lowrc_m40c.

## W2 after a pulse at ss_lowrc_85c

The recover bench gives six copies of the multiplier a 200 ns current pulse at 5 us and reads
how far w2 and x2 sit from c between 30 and 40 us. At ss_lowrc_85c with the reference at 1.5 V
three copies do not settle. The run's log gives these gaps on w2 for the 300 uA pulse out of
w2, into q and out of q: 501.8 mV, 606.3 mV and 514.1 mV. x2 sits 8.8 to 11.2 mV from c in the
same copies. The other three copies read at most 0.25 mV, and the same crossing at 1.2 V reads
0.26518 mV.

To see the waveform we reran the run's own deck (run.sp in
build/crossings/ss_lowrc_85c/recover/spec/recover/ss_lowrc_temp_85.0_vref_1.5) with plain
`ngspice -b` and a wrdata line added. W2 oscillates near 11 MHz with 0.8 to 0.9 V peak to peak
around c until the run ends at 40 us, and c drifts 16 to 27 mV below the reference. Outside
signoff the deck does not reproduce the figure to the digit, and this rerun reads 523.9 mV.

The cycle depends on the time step. With the step held to at most 2 ns or 1 ns
(`tran 2n 40u 0 2n`), or with Gear integration, the same deck rings with swings of up to
0.34 V and is within 1 mV of c by 7.7 us, 2.5 us after the pulse. It then reads 0.246 to
0.247 mV. With a 5 ns ceiling two of the three copies stay in the cycle. W2 thus comes out of
these pulses with little damping at this crossing, and with the bench's own step the ring
never dies out. Neither the bench nor the cells were changed for these runs, and the row
counts as missed.

## Results

Each figure is the worst over both reference ends, as signoff prints it. Every figure is met
on the schematic CFOAs and bias with the extracted core, except where marked.

### Bias (bias)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| bias_sink_low | >= 0.95 uA | 1.01486 | 1.01933 | 1.01374 | 1.01351 | 1.01996 | 1.01999 |
| bias_sink_high | <= 1.05 uA | 1.01501 | 1.01941 | 1.01389 | 1.0137 | 1.02004 | 1.02006 |
| injector_current | 0.5 to 3 uA | 0.933247 | 0.794168 | 0.787718 | 0.867248 | 0.937138 | 0.871199 |
| injector_release | 0.5 to 1 V | 0.6594967 | 0.8894933 | 0.8894932 | 0.709503 | 0.6594968 | 0.8344941 |
| c_leak_low | <= 100 pA | 0.150954 | 5.20417e-06 | 4.33681e-06 | 0.150954 | 0.150954 | 5.20417e-06 |
| c_leak_high | <= 100 pA | 0.150952 | 3.46945e-06 | 3.46945e-06 | 0.150952 | 0.150952 | 3.46945e-06 |
| clamp_threshold | >= 1.6 V | 1.85024 | 2.19523 | 1.63659 | 1.7374 | 2.45012 | 2.300015 |
| clamp_in_buffer_range | >= 0 V | 0.153236 | 0.0768719 | 0.0355079 | 0.17602 | 0.153356 | 0.0609142 |
| clamp_current | >= 1 uA | 3.35291 | 3.56117 | 3.57162 | 3.52641 | 3.3395 | 3.36598 |

### X and W buffers (buffer, buffer_loop)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| rx1 | <= 30 Ohm | 5.85985 | 8.7138 | 6.15066 | 6.31041 | 11.8263 | 7.64381 |
| rx2 | <= 10000 Ohm | 6715.77 | 6253.57 | 6471.22 | 6238.95 | 4092.53 | 6510.39 |
| rw2 | <= 200 Ohm | 14.986 | 2.70804 | 7.01005 | 19.3217 | 10.0005 | 1.79607 |
| buffer_pm_x1 | >= 45 deg | 58.6531 | 65.7601 | 58.6461 | 58.2425 | 64.9824 | 65.8538 |
| buffer_pm_x2 | >= 45 deg | 49.5139 | 51.7082 | 51.0272 | 50.8466 | 54.9395 | 50.1794 |
| buffer_pm_w2 | >= 45 deg | 55.5311 | 60.4106 | 55.3195 | 55.0984 | 59.5354 | 60.5409 |

### Z mirrors (mirror, mirror_z1)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| z2_gain | 0.99 to 1.01 | 1.000152 | 1.00018 | 1.000125 | 1.000144 | 1.000124 | 1.000184 |
| z2_delay | <= 60 ns | -0.634776 | 2.92817 | 0.0780036 | -0.380597 | -7.65968 | 2.63108 |
| z2_noise | <= 0.2 pA/rtHz | 0.366505 missed | 0.281545 missed | 0.331721 missed | 0.381567 missed | 0.311335 missed | 0.2707 missed |
| z1_copy | <= 2 % | 0.0199107 | 0.0345528 | 0.0100141 | 0.0160595 | 0.127065 | 0.0511904 |

The mirror bench also prints the least Vds - Vdsat of the Z2 devices with Z held at 1.0 V and
1.8 V, which no row reads. At ff_highrc_85c Z2's NMOS cascode is 25.9 mV short of saturation
with Z at 1.0 V, 0.2 V below the reference range. The configured corners keep at least 126.4 mV
(ff_hot).

A negative z2_delay means that the Z2 copy leads at 100 kHz, which X2's slight loop peaking
allows. The largest lead, 7.7 ns, comes with high passives and fast devices.

### Buffer recovery (recover)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| recover | <= 20 mV | 0.25351 | 0.306311 | 0.219565 | 606.297 missed | 0.365997 | 0.293944 |

The ss_lowrc_85c figure is that of the 1.5 V run, which "W2 after a pulse at ss_lowrc_85c"
describes. At 1.2 V the same crossing reads 0.26518 mV.

### Multiplier (ac, dc, psrr, stab, startup)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| k_eff | 46 to 54 | 51.2329 | 50.9571 | 51.1907 | 51.2408 | 51.0253 | 50.9549 |
| phase_low | -96 to -84 deg | -90.9768 | -89.9885 | -90.6893 | -90.9746 | -89.9886 | -89.9872 |
| phase_high | -96 to -84 deg | -90.0119 | -89.566 | -90.0065 | -90.0106 | -89.4882 | -89.5133 |
| phase_wide_low (stretch) | -96 to -84 deg | -95.0793 | -89.9885 | -93.1594 | -95.154 | -89.9886 | -89.9872 |
| phase_wide_high (stretch) | -96 to -84 deg | -90.0119 | -89.0963 | -90.0065 | -90.0106 | -88.3715 | -89.1305 |
| ac_c_on_plate | <= 100 mV | 0.103153 | 0.0366822 | 0.0319007 | 0.0872001 | 0.106917 | 0.0499173 |
| dc_c_on_plate | <= 100 mV | 0.103153 | 0.0366822 | 0.0319007 | 0.0872001 | 0.106917 | 0.0499173 |
| psrr_1k | >= 60 dB | 62.9574 | 61.9637 | 64.8215 | 63.0499 | 60.7973 | 61.6897 |
| psrr_10k | >= 40 dB | 45.099 | 45.5916 | 46.6725 | 44.9849 | 44.6073 | 45.6864 |
| psrr_c_on_plate | <= 100 mV | 0.103153 | 0.0366822 | 0.0319007 | 0.0872001 | 0.106917 | 0.0499173 |
| stability | >= 45 deg | 46.9907 | 48.4483 | 47.7209 | 48.1461 | 51.2864 | 47.1523 |
| stab_c_on_plate | <= 100 mV | 0.103153 | 0.0366822 | 0.0319008 | 0.0872001 | 0.106917 | 0.0499173 |
| startup | <= 500 us | 118.349 | 160.5 | 99.5 | 114.613 | 189.5 | 172.5 |
| startup_plate | -20 to 20 mV | 0.0212779 | 0.0026159 | -0.0162316 | 0.00205527 | 0.0280795 | 0.0045417 |
| startup_c | <= 100 mV | 0.103153 | 0.0366822 | 0.0319007 | 0.0872001 | 0.106917 | 0.0499173 |
| startup_k_low | >= 46 | 51.1483 | 50.887 | 51.1155 | 51.1281 | 50.9096 | 50.883 |
| startup_k_high | <= 54 | 51.151 | 50.8887 | 51.1304 | 51.1567 | 50.9135 | 50.886 |
| startup_c_at_vdd | <= 500 us | 111.078 | 176.344 | 94.3616 | 139.613 | 205.5 | 190.5 |

In every crossing the least margin of the stab bench is X2's loop. The plate's DC error
without mismatch (dc.error_mv, no row at `--samples 0`) lies between -0.0162 mV and 0.0281 mV.
The plate turns inductive between 235.23 kHz (ff_highrc_85c, 1.5 V) and 326.25 kHz
(ss_lowrc_m40c, 1.2 V), so no crossing narrows the band below the 228.62 kHz of ss_hot.

## Not run

- The mismatch rows (dc_error, z2_offset, stability_mismatch, k_eff_mismatch and the four
  startup mismatch rows), because every run used `--samples 0`.
- The start-up rows at vref = 1.35 V, which the rows name besides the two ends.
- The noise, step, power and range benches, and the drawn core's own configuration
  (signoff/gcm_core.toml).

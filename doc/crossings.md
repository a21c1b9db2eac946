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

Every crossing figure below comes from one `make crossings` on commit 58d1324, which
degenerates W2's output pair at lrp = lrn = 30. The target makes one run for each crossing and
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
these runs and now reads 55.0735 deg at ss_lowrc_m40c.

## Summary

Every row is met at every crossing except z2_noise, which is missed at every crossing with 0.27
to 0.38 pA/rtHz against 0.2 pA/rtHz (0.27 to 0.37 pA/rtHz at the configured corners) and which
signoff/pending lists. The mirror runs are therefore the only ones that the target reports as
failed. The recovery pulses leave w2 and x2 within 0.37 mV of c, c stays within 0.11 mV of
the plate at every operating point, start-up ends in a working capacitor from every start, and
K stays between 50.88 and 51.24.

We ran the same benches at the four configured corners for comparison, on the same cells and
benches and with the reference points that the sign-off uses:

    signoff sim signoff/ganocap.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot --samples 0 -j 3 \
      --out build/reference/BENCH

This covered all eleven benches. The rows that name no reference points (the buffer,
buffer_loop, mirror, mirror_z1 and stab rows and the startup row) read the corners' own 1.35 V
there, while the crossings read both ends. These reference runs miss only rows that
signoff/pending lists: z2_noise, rx2 (12670.9 Ohm at ss_hot and 1.35 V) and the stretch row
phase_wide_low (-99.2762 deg at ss_hot and 1.5 V). The bias, mirror and mirror_z1 rows, rx1,
rx2 and buffer_pm_x1 agree with the sign-off run in README to the printed digit. Most other
rows moved slightly with W2's degeneration.

The rows below come out worse at a crossing than at any configured corner, where worse means
nearer a limit:

| row | limit | worst configured corner | worst crossing |
|---|---|---|---|
| injector_release (bias) | 0.5 to 1 V | 0.8894932 (ss_cold) | 0.8894933 (ss_3v6_m40c) |
| clamp_threshold (bias) | >= 1.6 V | 1.637407 (ss_cold) | 1.63659 (ss_lowrc_m40c) |
| clamp_current (bias) | >= 1 uA | 3.37854 (ff_hot) | 3.3395 (ff_highrc_85c) |
| rw2 (buffer) | <= 200 Ohm | 14.8571 (ff_hot, 1.35 V) | 20.7202 (ss_lowrc_85c, 1.5 V) |
| buffer_pm_x1 (buffer_loop) | >= 45 deg | 58.7405 (ff_hot, 1.35 V) | 58.2425 (ss_lowrc_85c, 1.2 V) |
| buffer_pm_x2 (buffer_loop) | >= 45 deg | 50.6417 (tt, 1.35 V) | 49.511 (ff_3v0_85c, 1.2 V) |
| buffer_pm_w2 (buffer_loop) | >= 45 deg | 55.5117 (ff_hot, 1.35 V) | 55.0735 (ss_lowrc_m40c, 1.2 V) |
| z2_noise (mirror) | <= 0.2 pA/rtHz | 0.371353 missed (ff_hot, 1.35 V) | 0.381567 missed (ss_lowrc_85c, 1.5 V) |
| z1_copy (mirror_z1) | <= 2 % | 0.0100414 (ss_hot, 1.35 V) | 0.127065 (ff_highrc_85c, 1.2 V) |
| recover (recover) | <= 20 mV | 0.328099 (ff_hot, 1.2 V) | 0.366101 (ff_highrc_85c, 1.2 V) |
| k_eff (ac) | 46 to 54 | 51.2319 (ff_hot, 1.2 V) | 51.2367 (ss_lowrc_85c, 1.5 V) |
| phase_low (ac) | -96 to -84 deg | -90.7007 (ss_hot, 1.5 V) | -90.8958 (ss_lowrc_85c, 1.5 V) |
| phase_high (ac) | -96 to -84 deg | -89.7383 (ss_cold, 1.2 V) | -89.4017 (ff_highrc_85c, 1.2 V) |
| phase_wide_high (ac) | -96 to -84 deg | -89.7383 (ss_cold, 1.2 V) | -87.8878 (ff_highrc_85c, 1.5 V) |
| psrr_1k (psrr) | >= 60 dB | 60.8859 (ss_hot, 1.5 V) | 60.7975 (ff_highrc_85c, 1.2 V) |
| stability (stab) | >= 45 deg | 47.2869 (ss_cold, 1.35 V) | 46.9913 (ff_3v0_85c, 1.2 V) |
| startup (startup) | <= 500 us | 172.5 (ss_hot, 1.35 V) | 189.5 (ff_highrc_85c, 1.5 V) |
| startup_plate (startup) | -20 to 20 mV | 0.0154492 (ff_hot, 1.2 V) | 0.0246603 (ff_highrc_85c, 1.2 V) |
| startup_k_low (startup) | >= 46 | 50.892 (ss_cold, 1.2 V) | 50.8825 (ff_highrc_m40c, 1.5 V) |
| startup_k_high (startup) | <= 54 | 51.1495 (ff_hot, 1.35 V) | 51.1526 (ss_lowrc_85c, 1.5 V) |
| startup_c_at_vdd (startup) | <= 500 us | 164.906 (ss_hot, 1.2 V) | 200.5 (ff_highrc_85c, 1.2 V) |

Most of these move a figure that sits far from its limit, such as startup_c_at_vdd (200.5 us
against 500 us) or z1_copy (0.127% against 2%), and injector_release differs only in its
seventh digit. Four rows lose margin that matters.

X2's margin is the one to watch. In the stab bench fast devices at 3.0 V bring X2's loop down
to 46.99 deg at 1.2 V and 47.23 deg at 1.5 V, against 53.19 deg at ff_hot (3.6 V and 1.35 V).
That leaves 1.99 degrees to the limit before mismatch. The stability_mismatch row runs at tt
and ss_cold only, so no mismatch run covers this case. X2's own loop bench shows the same trend
(buffer_pm_x2 49.51 deg at ff_3v0_85c against 56.43 deg at ff_hot and 50.64 deg at tt).
psrr_1k keeps 0.80 dB to its limit at ff_highrc_85c, and clamp_threshold keeps 36.6 mV at
ss_lowrc_m40c.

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
| rx2 | <= 10000 Ohm | 6715.82 | 6253.59 | 6471.24 | 6238.99 | 4092.56 | 6510.42 |
| rw2 | <= 200 Ohm | 15.718 | 3.11523 | 7.86782 | 20.7202 | 9.91055 | 2.05651 |
| buffer_pm_x1 | >= 45 deg | 58.6531 | 65.7601 | 58.6461 | 58.2425 | 64.9824 | 65.8538 |
| buffer_pm_x2 | >= 45 deg | 49.511 | 51.7057 | 51.024 | 50.8441 | 54.9376 | 50.1766 |
| buffer_pm_w2 | >= 45 deg | 55.4965 | 59.8289 | 55.0735 | 55.1231 | 59.179 | 59.8384 |

### Z mirrors (mirror, mirror_z1)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| z2_gain | 0.99 to 1.01 | 1.000152 | 1.00018 | 1.000125 | 1.000144 | 1.000124 | 1.000184 |
| z2_delay | <= 60 ns | -0.634776 | 2.92817 | 0.0780036 | -0.380598 | -7.65968 | 2.63108 |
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
| recover | <= 20 mV | 0.25354 | 0.306315 | 0.219376 | 0.264011 | 0.366101 | 0.293837 |

The run on b1303e5, with W2's output pair at lrp = lrn = 20, missed this row at ss_lowrc_85c
and 1.5 V with 606.3 mV, and W2's degeneration was raised to 30 for it. That crossing is kept
as a row in signoff/ganocap_crossing.toml (corner ss_lowrc_hot), which CI runs.

### Multiplier (ac, dc, psrr, stab, startup)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| k_eff | 46 to 54 | 51.2308 | 50.956 | 51.188 | 51.2367 | 51.0254 | 50.9543 |
| phase_low | -96 to -84 deg | -90.8948 | -89.9875 | -90.6389 | -90.8958 | -89.9871 | -89.9862 |
| phase_high | -96 to -84 deg | -90.0105 | -89.5119 | -90.0057 | -90.0093 | -89.4017 | -89.4572 |
| phase_wide_low (stretch) | -96 to -84 deg | -94.7544 | -89.9875 | -93.0109 | -94.8295 | -89.9871 | -89.9862 |
| phase_wide_high (stretch) | -96 to -84 deg | -90.0105 | -88.9286 | -90.0057 | -90.0093 | -87.8878 | -88.961 |
| ac_c_on_plate | <= 100 mV | 0.103142 | 0.0366808 | 0.0319018 | 0.0871947 | 0.106899 | 0.0499151 |
| dc_c_on_plate | <= 100 mV | 0.103142 | 0.0366808 | 0.0319018 | 0.0871947 | 0.106899 | 0.0499151 |
| psrr_1k | >= 60 dB | 62.9576 | 61.9638 | 64.8228 | 63.0504 | 60.7975 | 61.6898 |
| psrr_10k | >= 40 dB | 45.0995 | 45.5919 | 46.6734 | 44.9855 | 44.6079 | 45.6868 |
| psrr_c_on_plate | <= 100 mV | 0.103142 | 0.0366808 | 0.0319018 | 0.0871947 | 0.106899 | 0.0499151 |
| stability | >= 45 deg | 46.9913 | 48.4486 | 47.7212 | 48.1467 | 51.287 | 47.1526 |
| stab_c_on_plate | <= 100 mV | 0.103143 | 0.0366808 | 0.0319018 | 0.0871949 | 0.106899 | 0.0499152 |
| startup | <= 500 us | 117.367 | 160.5 | 99.4858 | 109.5 | 189.5 | 172.5 |
| startup_plate | -20 to 20 mV | 0.0191189 | 0.0023535 | -0.0159557 | -0.0022456 | 0.0246603 | 0.0041071 |
| startup_c | <= 100 mV | 0.103142 | 0.0366808 | 0.0319018 | 0.0871947 | 0.106899 | 0.0499151 |
| startup_k_low | >= 46 | 51.149 | 50.8861 | 51.1129 | 51.1494 | 50.9098 | 50.8825 |
| startup_k_high | <= 54 | 51.1492 | 50.8878 | 51.1277 | 51.1526 | 50.9138 | 50.8855 |
| startup_c_at_vdd | <= 500 us | 109.141 | 172.5 | 92.3975 | 99.2745 | 200.5 | 187.5 |

In every crossing the least margin of the stab bench is X2's loop. The plate's DC error
without mismatch (dc.error_mv, no row at `--samples 0`) lies between -0.0160 mV and 0.0247 mV.
The plate turns inductive between 235.44 kHz (ff_highrc_85c, 1.5 V) and 326.53 kHz
(ss_lowrc_m40c, 1.2 V), so no crossing narrows the band below the 228.83 kHz of ss_hot at 1.5 V.

## Not run

- The mismatch rows (dc_error, z2_offset, stability_mismatch, k_eff_mismatch and the four
  startup mismatch rows), because every run used `--samples 0`.
- The start-up rows at vref = 1.35 V, which the rows name besides the two ends.
- The noise, step, power and range benches, and the drawn core's own configuration
  (signoff/gcm_core.toml).

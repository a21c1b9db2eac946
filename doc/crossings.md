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

Every figure below comes from one `make crossings` on commit 119d4a1, whose cells, benches
and measurement scripts are those of 73ce3bf. The target makes one run for each crossing and
bench, with its own run folder:

    signoff sim crossings/crossings.toml BENCH OPTIONS --at vref=1.2,1.5 --samples 0 -j 3 \
      --out build/crossings/CROSSING/BENCH

Every bench that reads vref ran at both reference ends (1.2 V and 1.5 V). The bias bench does
not read it and ran once, without `--at vref`. With `--samples 0` the mismatch rows are left
out (see "Not run" below). Every operating point converged. Some runs of ac, dc, psrr,
recover and stab needed true gmin stepping after dynamic gmin stepping failed, and none fell
back to a transient operating point.

## Summary

No block stopped working at any crossing. c stays within 0.13 mV of the plate in every
bench, start-up ends in a working capacitor from every start, and K stays between 50.88 and
51.22. Every row is met except z2_noise, which is missed at every crossing with 0.27 to
0.38 pA/rtHz against 0.2 pA/rtHz. signoff/pending already lists it with 0.28 to 0.38 pA/rtHz
at the configured corners.

Four rows come out worse at a crossing than at any configured corner. We ran the same benches
at the four configured corners for comparison, on the same commit:

    signoff sim crossings/crossings.toml BENCH --corner tt,ss_cold,ss_hot,ff_hot \
      --at vref=1.2,1.5 --samples 0 -j 3 --out build/reference/BENCH

This covered buffer_loop, stab and psrr, and bias without `--at vref`.

| row | limit | worst configured corner | worst crossing |
|---|---|---|---|
| stability (stab, X2 loop) | at least 45 deg | 46.379 (ss_cold, 1.2 V) | 45.8849 (ff_3v0_85c, 1.2 V) |
| buffer_pm_x2 (buffer_loop) | at least 45 deg | 49.2916 (tt, 1.2 V) | 48.1914 (ff_3v0_85c, 1.2 V) |
| psrr_1k (psrr) | at least 60 dB | 60.8867 (ss_hot, 1.5 V) | 60.7957 (ff_highrc_85c, 1.2 V) |
| clamp_threshold (bias) | at least 1.6 V | 1.637407 (ss_cold) | 1.63659 (ss_lowrc_m40c) |

X2's margin is the one to watch. Fast devices at 3.0 V take 6 degrees off it against ff_hot at
3.6 V (51.887 deg in the stab bench), which leaves 0.9 degrees to the limit before mismatch.
The stability_mismatch row runs at tt and ss_cold only, so no mismatch run covers this case.

## W2 loop gain at -40 C

The first crossing runs read buffer_pm_w2 from numerical noise at -40 C. The buffer_loop
bench then fed the broken loop through 1 F, and around the W2 crossover (1.6 to 4 MHz)
neighbouring frequency points differed by up to 2.75 dB and 15.3 degrees at ss_lowrc_m40c,
so the margin depended on which two points the crossing fell between. A 20 mV sweep of the
reference at that crossing gave 45.7991 to 64.2337 deg, not monotonic, while -20 C and 0 C
gave smooth curves and 54.94 to 55.30 deg. The configured ss_cold corner had the same scatter
(62.3419 and 67.9928 deg at the two reference ends). The stab bench, which breaks the same
loop inside the whole multiplier, was smooth throughout (52.314 to 52.406 deg at
ss_lowrc_m40c).

The bench now couples the test source through 1 uF and reads each loop as the ratio of the
output to its feedback input. Its W2 curve at ss_lowrc_m40c is smooth (steps of 0.6 dB and
1.7 degrees near crossover), and the -40 C figures were rerun on the mended bench:

| run | buffer_pm_x1 (deg) | buffer_pm_x2 (deg) | buffer_pm_w2 (deg) |
|---|---|---|---|
| `--corner ss_cold` | 69.3778 | 50.0717 | 60.3684 |
| `--corner ss_cold --at vdd=3.6` (ss_3v6_m40c) | 69.6765 | 50.6366 | 60.4104 |
| `signoff sim crossings/crossings.toml buffer_loop --corner ss_lowrc` (ss_lowrc_m40c) | 63.3188 | 49.7412 | 55.3191 |
| `--corner ff_highrc --at temp=-40` (ff_highrc_m40c) | 69.7122 | 49.1121 | 60.5407 |

Each is the worst of vref 1.2 and 1.5 V, with `--samples 0`, on the cells of commit 73ce3bf.
The buffer_loop figures in the table below are those of the first runs; at the three -40 C
crossings this table replaces them.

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
| rx1 | <= 30 Ohm | 7.18876 | 5.27812 | 4.21207 | 6.49942 | 10.8995 | 4.72096 |
| rx2 | <= 10000 Ohm | 6617.49 | 6190.74 | 6384.2 | 6146.52 | 4007.1 | 6443.93 |
| rw2 | <= 200 Ohm | 14.986 | 2.70804 | 7.01005 | 19.3217 | 10.0005 | 1.79607 |
| buffer_pm_x1 | >= 45 deg | 62.2576 | 69.6765 | 63.3188 | 61.9209 | 68.1295 | 69.7122 |
| buffer_pm_x2 | >= 45 deg | 48.1914 | 50.6358 | 49.7468 | 49.4668 | 53.8147 | 49.1121 |
| buffer_pm_w2 | >= 45 deg | 55.5307 | 62.3848 | 45.7991 | 55.098 | 59.5351 | 60.5407 |

The -40 C figures of buffer_pm_w2 above were read from numerical noise and are replaced by
the reruns in "W2 loop gain at -40 C".

### Z mirrors (mirror, mirror_z1)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| z2_gain | 0.99 to 1.01 | 1.000152 | 1.00018 | 1.000125 | 1.000143 | 1.000124 | 1.000184 |
| z2_delay | <= 60 ns | -0.711502 | 2.85714 | 0.0190877 | -0.438276 | -7.74436 | 2.55518 |
| z2_noise | <= 0.2 pA/rtHz | 0.366504 missed | 0.281545 missed | 0.331721 missed | 0.381567 missed | 0.311333 missed | 0.270699 missed |
| z1_copy | <= 2 % | 0.0316769 | 0.0521544 | 0.0156228 | 0.02588 | 0.189484 | 0.0865353 |

A negative z2_delay means that the Z2 copy leads at 100 kHz, which X2's slight loop peaking
allows. The largest lead, 7.7 ns, comes with high passives and fast devices.

### Buffer recovery (recover)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| recover | <= 20 mV | 0.251645 | 0.307002 | 0.217334 | 0.262311 | 0.363609 | 0.293996 |

### Multiplier (ac, dc, psrr, stab, startup)

| row | limit | ff_3v0_85c | ss_3v6_m40c | ss_lowrc_m40c | ss_lowrc_85c | ff_highrc_85c | ff_highrc_m40c |
|---|---|---|---|---|---|---|---|
| k_eff | 46 to 54 | 51.2085 | 50.9343 | 51.1701 | 51.2149 | 50.9964 | 50.9339 |
| phase_low | -96 to -84 deg | -90.8736 | -89.9885 | -90.6795 | -90.9019 | -89.9869 | -89.9872 |
| phase_high | -96 to -84 deg | -90.0109 | -89.6229 | -90.0066 | -90.0102 | -89.4516 | -89.5633 |
| phase_wide_low (stretch) | -96 to -84 deg | -93.4212 | -89.9885 | -92.6731 | -93.4527 | -89.9869 | -89.9872 |
| phase_wide_high (stretch) | -96 to -84 deg | -90.0109 | -89.5729 | -90.0066 | -90.0102 | -89.1958 | -89.5044 |
| ac_c_on_plate | <= 100 mV | 0.116285 | 0.037664 | 0.0329322 | 0.0931805 | 0.120693 | 0.0525893 |
| dc_c_on_plate | <= 100 mV | 0.116285 | 0.037664 | 0.0329323 | 0.0931805 | 0.120693 | 0.0525893 |
| psrr_1k | >= 60 dB | 62.9603 | 61.9636 | 64.8406 | 63.0605 | 60.7957 | 61.6887 |
| psrr_10k | >= 40 dB | 45.1026 | 45.5917 | 46.6861 | 44.9947 | 44.6073 | 45.686 |
| psrr_c_on_plate | <= 100 mV | 0.116285 | 0.037664 | 0.0329323 | 0.0931805 | 0.120693 | 0.0525893 |
| stability | >= 45 deg | 45.8849 | 47.5378 | 46.6407 | 46.9975 | 50.3377 | 46.2456 |
| stab_c_on_plate | <= 100 mV | 0.116285 | 0.037664 | 0.0329323 | 0.0931805 | 0.120693 | 0.0525893 |
| startup | <= 500 us | 117.5 | 160.5 | 100.381 | 109.365 | 189.5 | 172.5 |
| startup_plate | -20 to 20 mV | 0.0228904 | 0.0035522 | -0.0147787 | 0.0034938 | 0.0302129 | 0.0058174 |
| startup_c | <= 100 mV | 0.116285 | 0.037664 | 0.0329323 | 0.0931805 | 0.120693 | 0.0525893 |
| startup_k_low | >= 46 | 51.151 | 50.8871 | 51.1059 | 51.1536 | 50.8906 | 50.8828 |
| startup_k_high | <= 54 | 51.1513 | 50.8887 | 51.13 | 51.1569 | 50.9093 | 50.8861 |
| startup_c_at_vdd | <= 500 us | 111.88 | 176.374 | 94.2381 | 101.828 | 204.442 | 190.5 |

In every crossing the least margin of the stab bench is X2's loop. The plate's DC error
without mismatch (dc.error_mv, no row at `--samples 0`) lies between -0.0148 mV and 0.0302 mV.

## Not run

- The mismatch rows (dc_error, z2_offset, stability_mismatch, k_eff_mismatch and the four
  startup mismatch rows), because every run used `--samples 0`.
- The start-up rows at vref = 1.35 V, which the rows name besides the two ends.
- The noise, step, power and range benches, and the drawn core's own configuration
  (signoff/gcm_core.toml).

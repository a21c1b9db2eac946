Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan and the specification added two start-up cases (11 and 12).
Every fault below was folded into the design. The last column names the bench or test
that now covers the case, or says plainly that none does yet.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 0
     - The published divider is returned to ground, so v(C1) = K v(plate): 60 to 75 V for a
       1.2 to 1.5 V reference.
     - serious
     - R1 and R2 return to W2 and X2, two buffered copies of c, so C1 sits at the plate
       voltage and takes 1/K of the current.
     - ``dc`` at both reference ends and every corner
   * - 1
     - At ss_cold with the plate at 1.2 V a source-follower X1 must sink 13.3 uA with its PMOS
       gate below 0 V. It delivers a few uA, the step reaches the ADC unfiltered and the starved
       quiescent current raises Rx1, Rx2 and Rw2.
     - serious
     - X and W stages drive common-source output pairs under a floating class-AB control inside
       a follower loop. Z copies come from their gates.
     - ``range`` (least Vds - Vdsat of every X, W and Z device from 1.2 to 1.5 V at ss_cold,
       row headroom), ``buffer`` (sink and source error at 20 uA, rows rx1, rx2, rw2), ``step``
       at every corner
   * - 2
     - Supply ramp with C1 empty: c = 0 puts every buffer below its range, R2 carries no current
       and c = 0 with Z2 at zero drain voltage is a valid operating point.
     - serious
     - Start-up injector in the bias block sources about 1 uA into c below about one NMOS
       threshold and is cut off above it, leaking under 0.1 nA.
     - ``startup`` (10 us and 1 ms ramps, bias and reference late), ``bias`` (rows
       injector_current, injector_release, c_leak_low, c_leak_high); every operating-point bench
       prints c against the plate (rows ending in c_on_plate). The start-up rows run at 1.2, 1.35
       and 1.5 V at every corner.
   * - 3
     - The first DC-error allocation sums to 20.15 mV at tt and 23.7 mV at ss_cold. A 1% gain
       mismatch between W2 and X2 adds 15 mV at 1.5 V, and a 30-sample sigma carries 13% error.
     - serious
     - Allocation set at ss_cold (sigma 2.0, 2.5 and 1.0 mV, mean at most 4 mV). W2 and X2 are
       the same buffer cell.
     - ``dc`` with 30 samples at both reference ends and every corner. The 200-sample run is
       not built yet.
   * - 4
     - The noise budget had no flicker. With the kit's flicker parameters Z2, W2 and X2 sized
       only for offset give 41 to 49 uV against 40 uV.
     - serious
     - Flicker lines in the budget, PMOS input pairs of large area, poly degeneration in Z2.
     - ``noise`` at tt, with each device group's share
   * - 5
     - Z2 mirror: 0.25 pA/rtHz caps gm near 1.4 uS a device, the offset line then needs devices
       whose poles add about 190 ns, and at 0.1 uA the gain spread is 5% at 3 sigma.
     - serious
     - Z2 gets its own operating point: 0.3 to 0.5 uA, about 1 MOhm of poly degeneration on each
       device, cascoded copies, and cascodes on the X2 master on the same gate voltages.
     - ``mirror`` (rows z2_gain, z2_delay, z2_noise, z2_offset with 30 samples). The noise and
       offset rows are not met yet and stand in the pending list.
   * - 6
     - R2 built from 49 wide units carries 2.6 pF to substrate. X2 charges it and Z2 copies that
       current into C1, which moves Ceq by about 7% and ties K to an absolute capacitance.
     - serious
     - 14 equal 140 kOhm units at w = 0.35 um, R1 seven in parallel and R2 seven in series.
     - ``ac`` (k_eff at every corner and both reference ends); on the extracted array once the
       layout exists
   * - 7
     - The same RC line delays the X2 current by about 400 Ohm of negative Rnet, so the 200 kHz
       row fails at ff_hot.
     - moderate
     - Narrow units, a res_high_po section in Rx1, Rnet judged by the phase rows.
     - ``ac`` (Re(Zin) at 100 kHz printed as rnet_100k_ohm, phase rows to 100 kHz and 200 kHz)
   * - 8
     - Spot noise at 1 kHz: the white lines alone give about 300 nV/rtHz below the filter corner,
       twice the stretch limit.
     - minor
     - None in this design. Recorded as unmet.
     - ``noise`` (vn_1k_nv), listed as unmet
   * - 9
     - At ss_hot Rs = 23.5 kOhm and Ceq = 1.21 nF give 197 us to 0.1%, so the settling margin is
       50 us, and the peak step current is 16.5 uA at ff_hot.
     - minor
     - Budget lines restated.
     - ``step`` at ss_hot and ff_hot
   * - 10
     - A k_tran taken as plain charge over the step counts the parallel conductance: 0.55 uS at
       the plate reads 55.7 or 44.2 over a 250 us window while Ceq is right.
     - serious
     - k_tran counts capacitive charge only. The conductance and offset come from the settled
       states on either side of the step and are taken off the current.
     - ``tests/test_meas.py`` (1 nF with 1.6 MOhm must give 50 within 1%, and plain charge
       must miss), ``step`` at every corner
   * - 11
     - The startup row times the plate to 0.1% of its own final value. If the buffers never start
       and c stays at the injector's release point, X1 carries nothing and the plate charges
       through 20 kOhm and 2 pF in under 1 us: a fast, perfect start with no 1 nF.
     - serious
     - Every start-up run must end with the plate within 20 mV of the reference and c within
       0.1 V of the plate, and a 10 mV step after it must show K from 46 to 54. Otherwise the
       bench fails and prints no settle time.
     - ``startup`` (rows startup_plate, startup_c, startup_k_low, startup_k_high),
       ``tests/test_meas.py`` (a start-up record with no 1 nF behind the plate must fail)
   * - 12
     - Nothing releases c if it starts near vdd. With the bias a second late, 60 pA of leakage
       lifts the 20 pF by 3 V, every buffer sits at its upper limit and Z2 can hold c there.
     - serious
     - A clamp in the bias block discharges c once it rises to within about one PMOS threshold
       of vdd, where the PMOS-input buffers still work, and leaks under 0.1 nA at 1.5 V.
     - ``startup`` copy d (c held at vdd until the bias arrives, row startup_c_at_vdd),
       ``bias`` (rows clamp_threshold, clamp_in_buffer_range, clamp_current, c_leak_high)

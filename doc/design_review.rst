Design review
=============

The plan was reviewed by reading and hand calculation before any circuit was drawn, and a
second reading of the plan and the specification added two start-up cases (11 and 12).
The first cut was then reviewed from its netlists and waveforms (13 to 17), and the change
that draws the passive core by reading (18 to 20). Cases 21 and 22 are large-signal faults
found while closing the corners. Cases 23 and 24 come from a reading of the model and
the datasheet, and 25 to 27 from the plan to draw U1, U2 and the bias block. Cases 28 to 30
were found while drawing U2 and the top, and 31 to 35 in a reading of the drawn whole and its
sign-off run. Every fault below was folded into the design except 30, whose row stays open in
the pending list. The last column names the bench or test that
now covers the case, or says plainly that none does yet.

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
   * - 13
     - 1 V of ripple on vdd reaches the plate at about -42 dB at 1 kHz and -26 dB at 10 kHz (tt).
       X2's Miller cap to pt carries the ripple because pt follows vdd, and Z2 copies its
       current into C1, while its twin on c returned to vss.
     - serious
     - The pt twin returns to vdd, the f2 twin to vss.
     - ``psrr`` at every corner and both reference ends (rows psrr_1k, at least 60 dB, and
       psrr_10k, at least 40 dB)
   * - 14
     - U1's W stage was instanced with its bias input on vdd, so its gates and output floated
       and a layout would draw its devices for nothing.
     - moderate
     - The node CFOA (cfoa_node) has no W stage. Removing it exposed case 22.
     - every bench that starts from an operating point (rows ending in c_on_plate)
   * - 15
     - The block benches repeated the cells' instance parameters by hand, so a resize of X2 or
       Z2 left the block rows judging the old sizes.
     - moderate
     - Each size lives in cfoa_node or cfoa_cap. The block benches instance those cells, with
       the X stage as the master of its Z copy and the drawn core as the load.
     - ``buffer``, ``buffer_loop``, ``mirror``, ``mirror_z1``; the planted fault
       tests/faults/z2_sized_as_z1.patch must fail z2_gain
   * - 16
     - Above about 300 kHz the plate impedance turns inductive, so the filter's attenuation
       there is set by X1's output impedance, not by 1 nF.
     - minor
     - No change to the band. The frequency is printed.
     - ``ac`` (f_inductive_khz, no row)
   * - 17
     - A footprint estimate from the netlist gives about half the area of a 1 nF MOS capacitor
       with a MIM above it.
     - moderate
     - The passive core is drawn first, to measure its area.
     - ``signoff run signoff/gcm_core.toml`` (gcm_core.area_um2)
   * - 18
     - Once the core is drawn, every locked row simulates its extraction, so a slip in the
       core's schematic reaches only lvs, and a single dropped twin fails no locked row.
     - serious
     - Slips in the core are patches to the layout script, judged by lvs. The circuit fault
       goes into a block that stays schematic.
     - tests/faults/r1_unit_open.patch (must fail lvs), tests/faults/z2_sized_as_z1.patch
       (must fail z2_gain)
   * - 19
     - Shorting the Z2 cascode gate also hits X2 and W2, which share vcp and vcn. It is a gross DC
       fault, and the model, fitted from the same block, would move with the transistors.
     - serious
     - The model's fault must be a slip that only Z2 or c sees, caught on the fitted Gp.
     - ``model`` (row model_gp, at most 150 nS at every corner); tests/faults/clamp_gate_on_k.patch
       leaves the clamp's discharge device on c half on and must fail model_gp
   * - 20
     - The twins sit in the drawn core and X2's Miller caps in a schematic cell. 30 um caps
       against 26 um twins take K to about 48.3 and supply rejection above 8 kHz to about
       33 dB, and every locked row still passes.
     - serious
     - Both sizes of each pair come from cells/gcm_miller.spice (wcp_x2, wcn_x2), which the
       layout script reads too.
     - ``psrr`` (psrr_10k), lvs of gcm_core against its schematic
   * - 21
     - A 3 uA, 200 ns pulse into x2 leaves X2 in a 400 kHz limit cycle at ss_cold with every
       small-signal margin above 45 degrees. Behind 1 MOhm the output-pair gates swing from
       rail to rail and the class-AB branch cannot slew them back in time.
     - serious
     - Branch current kab=5 in X2. Rx2 at 200 kHz then misses its 10 kOhm line at ss_hot,
       which is listed.
     - ``recover`` at every corner and both reference ends (30 uA into and out of x2);
       ``startup`` copy d at ss_cold
   * - 22
     - With the unused W stage gone from q, a 30 uA pulse into w2 at tt (100 uA at ss_cold and
       ff_hot) leaves W2 in a 10 MHz limit cycle of 1.3 V: its large-signal gm lifts the
       crossover to where the light q node adds a pole.
     - serious
     - Three times the degeneration in W2's output pair (lrp = lrn = 30). Twice was not
       enough with slow devices, low resistance and 85 C.
     - ``recover`` (300 uA into and out of w2 and q) at every corner, and at ss devices with
       low resistance and capacitance at 85 C (signoff/ganocap_crossing.toml); ``startup``
       copies c and d
   * - 23
     - The model carries only the noise current on c, which the filter low-passes, and misses
       X1's own voltage noise in series with the plate. In the 20 kOhm, 2 pF filter the fitted
       tt model gives 37.56 uV from 10 Hz to 200 kHz against 41.28 uV from the transistors, so
       a user's simulation with the model passes the 40 uV limit that the part misses.
     - serious
     - A series noise voltage at the plate (white and flicker) in the model, fitted from X1's
       plate noise with c held. The ``model`` bench runs .noise on the filter with the
       transistors and with the model and prints both integrals.
     - ``model`` at every corner (row model_noise, within 5%)
   * - 24
     - The datasheet says where ganocap is a capacitor but not where the model stops being
       true. The model stays capacitive above the part's inductive turn near 230 kHz, where
       only the plate's own 2 pF holds charge, so a user could take ganocap for a decoupling
       capacitor of a switched load.
     - moderate
     - The datasheet's model section gives the turn and says that ganocap must sit behind a
       buffer and is no decoupling capacitor.
     - ``ac`` prints the turn (f_inductive) at every corner; the datasheet text itself is
       not tested
   * - 25
     - Once only the four leaves are listed, signoff builds cfoa_node and cfoa_cap from their
       own files, which include no stage, so lvs and pex stop on a missing cfoa_input. The
       crossing configuration still listed the stages and would keep simulating schematic
       CFOAs.
     - serious
     - Each cell file includes every cell that it instances, and ganocap includes the four
       leaves. Every configuration that simulates the multiplier lists gcm_bias, cfoa_node,
       cfoa_cap and gcm_core and no stage.
     - lvs and pex of each drawn leaf (signoff/gcm_core.toml, cfoa_node.toml, gcm_bias.toml);
       every bench of signoff/ganocap.toml, which builds the schematic cfoa_cap from its own
       file; the run of signoff/ganocap_crossing.toml
   * - 26
     - Extraction lists the devices in another order, so the fixed mismatch seeds land on
       other devices. The DC error (-19.51 mV at 30 samples) scatters by about 2 mV with each
       new draw, and the least loop margin under mismatch (45.79 degrees) also takes the
       wires' load, so a layout edit alone can fail either locked row.
     - serious
     - Margin before U2 is drawn: at most 17.5 mV of DC error at 30 samples and at least 47
       degrees of loop margin at every corner. X2 and Z2 at W=3 L=6 (NMOS) and L=4 (PMOS), X2's
       class-AB devices at L=3, its top mirror at L=4 and its bias stack at half the output
       device. A larger Z2 degeneration at the same drop cost X2 9.4 degrees and was dropped
       (Failures, Margin before drawing U2).
     - ``dc`` (row dc_error, within 14.30 mV at every corner) and ``stab`` (row
       stability_mismatch, least sample 47.54 degrees at ff_hot) with 30 samples at every
       corner; the 200-sample DC error at tt (within 14.75 mV)
   * - 27
     - With U1 and the bias simulated as extractions, a row that reads inside a device (the
       headroom row, the quiescent currents, the noise breakdown by stage) names devices that
       the extracted netlist does not hold, and cannot run.
     - moderate
     - Those rows and prints move to signoff/ganocap_schematic.toml, a configuration of kind
       models that lists no layout and holds only project rows. The noise breakdown of the
       extracted run falls back to whole blocks.
     - ``range`` (row headroom at ss_cold) and ``noise`` (noise_c_on_plate, breakdown by
       stage) in signoff/ganocap_schematic.toml
   * - 28
     - X2's and Z2's degeneration (1 MOhm) and X2's class-AB stacks (2 MOhm) were single
       strips of 1 to 2 mm inside cfoa_input and cfoa_mirror, which X1 and Z1 share at 10 um.
       Such a strip cannot be drawn straight, and a subcircuit cannot vary its number of units.
     - serious
     - The degeneration and stack resistors leave the stages (ports sp, sn, kp, kn) and sit in
       the block that holds them: U2 draws twenty 50 um units a MOhm, U1 and W2 one unit each.
       U1's layout is unchanged.
     - lvs of cfoa_cap and cfoa_node; ``buffer``, ``mirror`` and ``stab`` on the extractions
   * - 29
     - U2's drawn gp and gn carry 29.5 and 39.9 fF against the 6 fF estimates, most of it in
       the devices' own gate rows, and X2's margin falls to 44.4 degrees at ss_cold and 45.0
       at ff_hot, below the locked 45.
     - serious
     - X2's Miller caps and their twins go from 26 to 29 um, and later the cap to f2 and its
       twin to 32 um (row 36).
     - ``stab`` (rows stability and stability_mismatch) on the extraction of ganocap_open
   * - 30
     - The drawn whole takes 83,800 um2 against the 45,000 um2 footprint budget. The leaves
       alone add up to 58,300 um2 once C1 sits over U2's resistor array, and the 256 um bias
       row and the 313 um U2 leave about 30% of the box empty.
     - moderate
     - Not fixed. The budget needs U2's device rows and the bias row drawn more compactly and
       the core turned so that its twins stand over resistors as well.
     - the area goal of signoff/ganocap_top.toml, open in signoff/pending
   * - 31
     - On the whole extraction Newton misses the operating point at tt with the plate at
       1.2 V, and in about half of the mismatch samples there. ngspice's transient fallback
       runs only 10 us and leaves the plate 60 to 72 mV short, and the ac, psrr and step
       benches were linearised or started at that point. In a trial at ff_hot an unsettled
       point made a small-signal figure read 40% high.
     - serious
     - Every bench through the multiplier lets the fallback run 1 ms and prints the plate's
       move over 100 us from its operating point. The stab deck breaks each loop with a
       unity-gain probe, so the loop stays closed at DC and in the fallback. Nodesets follow
       the reference. No circuit cause was found (Failures, Drawn top).
     - rows ac_settled, psrr_settled, noise_settled, dc_settled, step_settled,
       power_settled, stab_settled and recover_settled (at most 0.1 mV), and the same with
       30 samples for ac, dc and stab
   * - 32
     - The step bench took the pre-step conductance from 5 to 20 us while the plate still
       rose by 29 mV, and k_tran read 43.24 at tt where i = C dv/dt on the same waveform
       gives 51.0.
     - serious
     - The step follows 100 us at 1.2 V and is found in the reference's waveform, and the
       charge measurement fails when a window's slope, carried over the measurement, would
       move the plate by more than 0.5% of the step.
     - ``step`` (rows function_tt and function at every corner); test case step_unsettled
       in tests/test_meas.py
   * - 33
     - Above about 30 kHz the noise current on c rises with f (X2's noise through its own
       Miller caps, copied into C1 by Z2), so the white plus flicker fit missed by 32% at
       ss_cold and ss_hot and the model bench wrote no model there.
     - serious
     - The fit carries a third term that rises as f, at the same 30% tolerance, and the model
       adds it as a flicker source of exponent -2, which adds no capacitance.
     - ``model`` (rows model_corner, model_gp and model_noise at every corner, the
       clamp_gate_on_k fault); tests of the fit and of the compiled model in
       tests/test_fit.py
   * - 34
     - The top joined the bias block's vss at a fixed offset into the mirrored block, which
       lay over a sink gate, so the block's vss reached the trunk only through the substrate
       and lvs of the whole stopped.
     - serious
     - The vss join and every other join of the top are read from a label or pin of the
       block.
     - lvs of signoff/ganocap_top.toml
   * - 35
     - c coupled 9.09 fF to X2's pt and 2.74 fF to W2's pt, both of which follow vdd, and
       psrr_1k read 59.78 dB at ss_hot and 1.5 V. Most of X2's part came from y's channel
       track beside pt's track, and W2's from its Miller MIM over z's gates.
     - serious
     - c's channel tracks run between two vss shields, and a met2 vss plane lies under the
       Miller plates where c's gate runs pass beneath. The U2 script fails on a c shape under
       a MIM plate with no vss metal between.
     - ``psrr`` (rows psrr_1k and psrr_10k at every corner and both reference ends);
       ``stab`` at every corner and with 30 samples at tt and ss_cold; ``noise`` at tt
   * - 36
     - Broken with its load kept, W2's loop read 43.2 degrees at ff_hot; the schematic's noise
       read 40.04 uV.
     - serious
     - Miller caps: W2 24 um, X2's f2 side 32 um; X2's class-AB L=2.5; X1's pair W=160 L=1.
     - ``stab``; ``noise_schematic``; ``rx2``

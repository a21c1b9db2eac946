# Design failures

Each entry is a case where a block or the multiplier stopped working or missed its figure
while it was being designed, with the cause and the fix. Figures come from `signoff sim`
runs of the named bench at the named corner.

## Bias block (gcm_bias)

**Clamp threshold at the ss_cold ceiling.** With the clamp's sense PMOS at W=0.42 L=1.75 the
clamp started at 1.666 V at ss_cold (`bias`), against a ceiling of 1.672 V where the
PMOS-input buffers run out of range. The sense device's Vsg excess over a 1 uA reference
shrinks in the cold because the weak-inversion slope scales with kT/q. Lengthening the sense
device to L=2.25 raised its current density and put the threshold at 1.637 V.

**Leakage read as simulator noise.** The first leakage figures (0.9 pA at 1.2 V at tt) came
from the default gmin and abstol, not from the devices. The `bias` bench now tightens both
for the two leakage operating points only. The real figure is 0.15 pA at 85 C.

## Input and output buffers (cfoa_input, cfoa_output)

**X2 unstable.** With Miller caps returned to the cascode nodes and only 0.2 uA in the
output branch, the cascodes' 1/gm times Cm made a pole below the crossover, and X2 had
-10 degrees of margin (`buffer_loop`, tt). Three times the branch current (kab=3), L=2 on the
output pair and 24 um caps give 53 to 59 degrees at every corner.

**Open-loop gain collapse at ff.** At ff the DC loop gain of X1 and W2 fell to 26 and 17 dB.
Impact ionization in the class-AB control PMOS, which sees about 2 V from gp to gn, drew 44 nA
at L=2 and shunted the output branch. L=4 on the class-AB pair and its stack copies restores
69 dB.

**X2 quiescent current off its target.** With quarter-size stack copies at W=1 the stack-to-
output ratio is not exact, and the X2 output pair ran at up to 0.49 uA for a 0.4 uA target.
iq = 0.3 gives 0.30 to 0.49 uA over the four corners.

**Top mirror at L=16 in X2.** The X2 margin fell from 51 to 42 degrees (`buffer_loop`, tt)
through the top mirror's gate capacitance at d1. X2 keeps ltop=8, and its Miller caps grew
from 24 to 26 um.

**Folding sinks at L=24.** The run stopped with "could not find a valid modelname" because
L=24 lies outside the nfet_g5v0d10v5 model bins. The sinks use L=20.

**W2 top mirror at L=16.** The W2 margin at ff_hot fell from 65 to 48 degrees (`stab`).
ltop=12 gives 50.6 degrees.

**X1 with twice the tail current.** itail=4, taken for noise, doubled the input gm and the X1
margin at ff_hot fell to 47.2 degrees (`stab`). Miller caps of 20 um instead of 16 um give
59.9 degrees.

**X1 margin with more input gm.** An X1 input pair of W=80 L=2 with itail=6, taken for
noise, doubled gm over Cm and the X1 margin fell from 63 to 33 degrees (`buffer_loop`,
`stab`). The Miller caps must grow with gm (26 um with W=80 L=2 at itail=4).

**Start-up limit cycle at ss_cold.** With X1 at itail=8 and 34 um caps (also at itail=6 with
30 um caps, and at itail=4 with 20 um caps) the `startup` copy that starts with c at vdd ended
in a 35 mV peak-to-peak limit cycle on the plate and c at ss_cold with the reference at 1.5 V,
although every small-signal margin was 62 degrees or more. The cause was not found. X1 at
W=80 L=2, itail=4 and 26 um caps starts cleanly at every corner and reference, so every later
change to X1 must rerun that case.

**X2 margin with a larger NMOS output pair.** W=8 L=4 on the X2 and Z2 NMOS, taken for
flicker, loads gn with both gates and took the X2 margin to 44.8 degrees at tt (`stab`). W=4
L=4 gives 47.7 degrees at tt and 45.9 degrees at ss_cold.

**W2 margin with more tail current.** itail=4 in W2 with 16 um caps gave 46.9 degrees
(`buffer_loop`). 22 um caps give 58 degrees.

**Larger X2 output pair.** W=8 L=4 halved the Z2 offset and brought the noise to 45 uV, but
the X2 margin fell to 41 degrees (`stab`) and 30 um caps gave back only 44.6 degrees at
ss_cold, while the ss_hot phase fell below -90 degrees. The pair is back at W=4 L=2.

**X2 margin under mismatch.** With the X2 branch current at kab=5, the stab rows held
nominally (46.7 degrees at tt) but one of the 30 mismatch samples at tt gave 44.8 degrees
(`signoff run`, row stability_mismatch). Miller caps of 28 and 30 um raised the least sample to
47.5 and 47.8 degrees but took psrr_1k at ss_hot to 59.7 and 58.6 dB, below 60 dB, and the
200 kHz phase at ss_hot to -97.6 and -100.4 degrees. A top mirror at ltop=4 gave 48.6 degrees
nominally but moved the X2 offset enough to take dc_error at tt to -20.4 mV. ltop=6 gives a
least sample of 45.8 degrees with psrr_1k at 60.9 dB, and L=2 on X1's output pair and its Z1
copy takes back some DC error (tt: -19.5 mV against -19.9 mV at L=1, 30 samples).

**X2 limit cycle at ss_cold.** A 3 uA, 200 ns current pulse into x2 left X2 in a 400 kHz
limit cycle of 0.42 V peak-to-peak at ss_cold, with both output-pair gates swinging from rail
to rail, although the small-signal X2 margin was 46 degrees. It showed first as the `startup`
copy that starts with c at vdd, at ss_cold and 1.5 V, which never settled. The design of commit
e2345b1 does the same under the same pulse, so the fault is older than the change that
revealed it. Behind 1 MOhm of degeneration the gates must move by volts for a few uA, and with
kab=3 the class-AB branch cannot slew them back before x2 overshoots. kab=5 ends the cycle at
every corner under pulses up to 30 uA, and kab=4 did not at ss_cold. The extra branch current costs X2
loop gain near 200 kHz, so Rx2 there rises from 7.1 kOhm to 12.5 kOhm at ss_hot (`buffer`), past its
10 kOhm budget line. The `recover` bench now pulses x2 at every corner. Figures from hand-run
decks of X2 with its core load, and from `recover`.

**W2 limit cycle once q lost its gate load.** With the node CFOA's unused W stage removed, the
`startup` copies that start late or with c at vdd ended in a 10 MHz limit cycle of 1.3 V on w2
and q at tt and 1.2 V, and a 200 ns pulse into w2 started the same cycle (30 uA at tt, 100 uA
at ss_cold and ff_hot). The unused stage had hung its W=80 L=4 input gate on q, and that capacitance held
W2's load resistive above its crossover. Without it, W2's output current in a large swing
raises its gm until the loop crosses where the light q node adds its pole. Twice the
degeneration in the W2 output pair (lrp = lrn = 20) bounds that gm, and W2 recovered from
300 uA pulses into w2 and q and 30 uA into x2 at every corner (`recover`). The crossing runs
then found the cycle again with slow devices, low resistance and capacitance, 85 C and 1.5 V
(606 mV on w2 after the pulses out of w2 and into and out of q), where the degeneration
resistors are least. lrp = lrn = 30 ends it there (0.25 mV) and at every corner, and that
crossing is now a row of its own (signoff/ganocap_crossing.toml). A 200 fF capacitor on q and
lrp = lrn = 40 ended it in the same run and were not taken.

## Z mirror (cfoa_mirror)

**Parameter named ln.** ngspice reads `ln` in an expression as its logarithm, so `l={ln}`
stopped the run. The NMOS length parameter is `lnn` in every cell.

**NMOS copy near triode at ss_hot.** The copy's drain was set by an NMOS diode's Vgs, and at
ss_hot its Vds - Vdsat fell to 19 mV and the Z2 gain to 0.946 (`mirror`). The copy drains are
now set by res_high_po drops that track the degeneration drop over the resistor corners, and
the gain is 0.993 to 1.001.

**PMOS cascode in triode at ss_cold.** With a diode-set drain the PMOS cascode had -0.3 mV of
headroom at z = 1.8 V. The same resistor-set bias gives 190 mV.

**Impact ionization in the PMOS cascode at ff_hot.** At 3.6 V the cascode sat at 1.37 V and
its impact-ionization current gave 52 MOhm at z and -5.4 nA of offset. A lower copy drain
(vdd - 1.0 V) gives 76 MOhm and -2.65 nA.

## Multiplier (ganocap)

**Rx1 of 1.4 kOhm.** The first Rx1 was a res_high_po of w=0.35 l=0.5, whose two heads alone
are about 1.4 kOhm. The phase at 100 kHz read -46 degrees (`ac`, tt). Rx1 is now w=5.73.

**X2's Miller current in C1.** Z2 copies the whole X2 output current, and that includes the
current of X2's Miller caps (2 x 1.15 pF), which follow c. C1 then charged 2 Cm too fast and
K read 46.3 at tt (`ac`), with k_tran 45.6 (`step`). Smaller caps raise K but take X2's margin
to 20 degrees. Two caps of the same size from c to vss now take that current back. With the
cascoded output pair K reads 50.6 to 50.8 at every corner (`ac`, sign-off run of commit
a7f85f3).

**Master and copy at different drain voltages.** The X-stage output pair first drove x
directly, about 1 V away from its copies' drains. At ff_hot the master PMOS saw about 2 V, and
its impact ionization and output conductance were not copied. The plate showed -1.3 uS
(phase -96.5 degrees at 2 kHz, `ac`) and the DC error sat near -20 mV (`dc`, 3 sigma -40.9 mV).
The output pair now has cascodes on the mirror's own gate voltages, and the plate conductance
at ff_hot is +3.3 nS with a DC error of 0.07 mV (`ac` and `dc` at ff_hot on the design of
commit 45e586a).

**Floating cascode gates in the loop bench.** After the change the first `buffer_loop` run
read -70 dB of loop gain, because vcp and vcn were left floating in the bench. The buffer
benches now contain the Z mirrors that make those gates.

## Passive core (gcm_core)

**Rx1 body too narrow for Magic.** The first drawn Rx1 (w=5.73, l=0.5) failed Magic's full DRC
with a body width of 0.34 um against 0.35, because Magic reads the body 0.16 um shorter from
GDS. The kit's own generator cell of that size fails the same way. Rx1 is drawn at l=0.51,
about 0.5 Ohm more.

**Capacitance of a full met4 cover.** With the MIM top plates covered in met4 as the kit's cells
draw them, the extraction put 934 fF on c to vss and 61 fF on c to vdd, about 4.5% of each
capacitor. Magic's sky130A rules leave capm out of the layer order and count met4 over capm as
met4 to met3, which the capm plate shields in silicon. The top plates are now met4 strips over
rows of via3, which leaves 164 fF and 17 fF (`signoff run signoff/gcm_core.toml`, wiring_fF
238). That wiring and what is left of the overcount raise K_eff by
about 0.9% at tt (`ac`, 51.06 extracted against 50.62 on the schematic).

## Margin before drawing U2

Before U2 is drawn, the DC error and the least loop margin under mismatch needed room: at most
17.5 mV at 30 samples and at least 47 degrees at every corner, against -19.51 mV and 45.79
degrees on commit 53afc89. Every attempt below ran with U1 and the bias block extracted and
only cells/cfoa_cap.spice changed. "Screen" means signoff's own decks of a `signoff sim` run
rerun with only U2's text replaced (stab at tt, ss_cold and ff_hot, nominal and at the three
samples that were worst at the start; recover at ss_hot 1.2 V and ss_cold 1.5 V; noise at tt;
psrr at ss_hot 1.5 V; dc at 30 samples at ss_cold and tt, 1.5 V). A margin written "a / b" is
the nominal one and the least of those samples, never a full 30-sample minimum.

| attempt | change in X2 and Z2 | X2 margin, tt; ss_cold; ff_hot | other figures | verdict |
|---|---|---|---|---|
| 1 | lp=4 wn=3 lnn=6, lab=3 ltop=4 kstack=2, iq=0.3 | 49.85; 48.44 / 47.41; 48.04 / 46.67 (`stab`, 30 samples) | DC error 13.88 mV, noise 39.38 uV; `recover` 208 mV at ss_hot 1.2 V, X2 in a 360 kHz cycle after the w2 and q pulses | dropped: recovery |
| 2 | attempt 1 with one change reverted (kstack=4, lab=4, or lp=2 wn=4 lnn=4) | | each ends the cycle (0.33 to 0.36 mV), ltop=6 does not (176 mV) | the cycle is marginal |
| 3 | attempt 1, kstack=4 | 47.92; 46.38 / 45.85; 52.58 / 51.26 | | dropped: ss_cold margin |
| 4 | attempt 1, lab=4 | 48.51; 47.44 / 46.33; 46.65 / 45.29 | | dropped: margin |
| 5 | attempt 1, kstack=4 and lab=4 | 46.41; 46.10 / 45.55; 51.12 / 49.77 | | dropped: margin |
| 6 | attempt 1, kstack=3 | 49.45; 47.50 / 46.94; 50.95 / 49.63 | | dropped: ss_cold margin |
| 7 | 2 MOhm degeneration in X2 and Z2 with less current (iq=0.21, 0.193 uA at tt, so more drop) | 42.26; 42.80 / 41.94; 40.02 / 38.33 | X2 limit cycle after the pulses (446 mV at ss_hot) | dropped: margin and recovery |
| 7b | 2 MOhm at the same drop (kstack=1.3, 0.125 uA at tt) | 40.44; 42.19 / 40.90; 36.96 / 35.20 | DC error 10.53 mV, noise 33.11 uV, psrr_1k 60.80 dB; X2 limit cycle after the pulses (448 mV at ss_hot) | dropped: margin and recovery |
| 8 | attempt 1, iq=0.4 | 51.41; 48.37 / 48.00; 50.46 / 49.40 | noise 40.08 uV, psrr_1k 60.60 dB, DC error 14.66 mV | dropped: noise |
| 9 | attempt 1, iq=0.5 | 50.48; 46.58 / 46.40; 52.18 / 51.26 | | dropped: ss_cold margin |
| 10 | attempt 8, ltop=3 | 51.74; 48.62 / 48.19; 50.84 / 49.70 | noise 40.32 uV, DC error 16.55 mV | dropped: noise, DC error |
| 11 | attempt 8, kab=6 | 50.62; 48.33 / 47.95; 49.85 / 48.87 | | dropped: no gain |
| 12 | attempt 8, wn=4 lnn=4 | 51.73; 49.50 / 48.99; 50.59 / 49.54 | noise 40.67 uV | dropped: noise |
| 13 | attempt 8, wn=3 lnn=4 | 51.86; 49.97 / 49.59; 50.75 / 49.71 | noise 41.38 uV | dropped: noise |
| 14 | attempt 8, wn=4 lnn=5 | 51.48; 48.58 / 48.07; 50.41 / 49.35 | | dropped: no gain |
| 15 | attempt 8, wn=4 lnn=4, ltop=3 | 52.06; 49.76 / 49.18 | noise 40.91 uV, DC error 16.89 mV | dropped: noise, DC error |
| 16 | attempt 1, iq=0.35, X2 input pair li=6 | 49.69; 47.67 / 46.80; 48.37 / 47.11 | | dropped: margin |
| 17 | attempt 1, iq=0.35, X2 input pair wi=30 | 53.00; 50.69 / 50.05; 51.50 / 50.39 | noise 40.02 uV, psrr_1k 60.27 dB | dropped: noise, psrr room |
| 18 | attempt 1, iq=0.35 | 50.79; 48.81 / 48.05; 49.30 / 47.54 (`stab`, 30 samples) | below | kept |

The kept design was run with `signoff sim signoff/ganocap.toml BENCH --corner
tt,ss_cold,ss_hot,ff_hot` for every bench, on the cells of this section's commit. The DC error
lies within 14.30 mV (ss_cold, 1.5 V) and the least loop margin of 30 samples is 49.65 degrees
at tt, 48.05 at ss_cold, 49.78 at ss_hot and 47.54 at ff_hot (W2, which did not change). Every
other row is met at every corner, and at the crossing of signoff/ganocap_crossing.toml. The
noise fell to 39.75 uV at tt, inside its 40 uV limit, X2's output resistance at 200 kHz to
4.40 kOhm at ss_hot (met at every corner), and Z2's offset sigma to 2.69 nA at tt. At ss_hot
iq=0.31 to 0.33 already ends the recovery cycle (0.36 mV), so 0.35 is not at its edge. With
the wire loads on gp and gn raised from 6 to 26 fF, the screened X2 margin falls to 45.23
degrees at ss_cold and 44.51 at ff_hot, so the drawn U2 must keep those two nets within about
5 fF of their estimates.

The larger degeneration at the same drop (7b) would have brought the noise to 33 uV and the
DC error to 10.5 mV, but nothing inside U2 buys back 9 to 11 degrees of X2 margin. The Miller
caps are tied to their twins in the core, and a smaller X2 input gm costs supply rejection at
1 kHz (attempt 17).

## Drawn U1 (cfoa_node)

**Met3 landings below the minimum area.** The first via stacks from met1 to met4 left met3
pads smaller than the kit's minimum area (0.24 um2) where a stack only passes through. Every
stack now lands on a met3 pad of at least that area.

**Latch-up reach of long fingers.** Fingers 16 um long with a substrate tie on one side only
left the far end of the diffusion beyond the kit's latch-up reach (rules LU.2 and LU.3).
Each device row now has a tie row on both sides.

**First floorplan.** The first U1 took 17,531 um2 (`signoff run signoff/cfoa_node.toml`), with
the resistor array and the two MIMs side by side. The devices are now placed in stacks
beside the array and the MIMs sit over the resistor array, which gives 12,007 um2.

**Shorts found by lvs.** A MIM's bottom-plate drop landed on a resistor chain's met3 riser
and shorted it to the plate, and the x track ran under the pt plate and joined the two nets.
The chain risers now run on met4 clear of the plates, and the script stops with an error when
a track other than the array's lowest ones would run under a MIM.

**Stack placer that never ended.** The placer shifted each strip until its risers cleared
the others', with spacings that no shift could meet, and never stopped. It now uses the drawn
spacings (0.42 um beside a met2 landing, 0.62 um on met4) over a bounded number of shifts.

## Drawn U2 (cfoa_cap)

**Straight units for the long resistors.** X2's and Z2's 1 MOhm degeneration and X2's 2 MOhm
class-AB stacks were single strips of 1 to 2 mm inside the buffer and mirror cells, shared with
X1 and Z1 at 10 um. A strip that long cannot be drawn straight, and a subcircuit cannot vary
its number of units by parameter. The degeneration and stack resistors now sit in the block
that holds the buffer, so U2 draws twenty 50 um units a MOhm (cfoa_deg) and U1 and W2 keep
their single units. U1's GDS is unchanged by the move (XOR of zero shapes).

**Rows above the array's lower tier.** The first floorplan carried every array net out on
the lowest channel rows, and with a 40 um NMOS row those rows rose above the lower tier of
resistor bodies. A jog column ran its met2 into the PMOS risers (m2.2, m2.7, met2.2). The NMOS
stacks were regrouped into a 33.5 um row, so the array rows stay inside the lower tier.

**Latch-up reach in tall rows.** Stacks of 38 to 44 um left diffusion more than 15 um from
both tie rows (LU.2, LU.3), and the X2 input pair in four crossed rows could not be reached
from its ends. Tie columns now stand between stacks wherever a stack would reach more than
14 um from the last tie, and the X2 pair is drawn in two crossed rows.

**Tie columns against the tie rows.** The first columns overlapped the rows' contacts
(ct.1, licon.1, mcon.2) and left slivers (difftap.3, li.3, nsdm.1). The columns now stop
1.05 um from the rows, join them on met1 only, and keep 2 um from each other.

**Layout that changed between runs.** Channel rows were sorted by the start of their span
only, so nets with the same start came out in Python's hash order and two runs differed by
23 to 271 shapes. The channel now sorts by span and then by name.

**X2's margin with the extraction.** The first draw put 57 fF on gp and 78 fF on gn against
the 6 fF estimates, and `stab` gave X2 43.4 degrees at tt. Moving gp and gn to the channel's
edges with free rows beside them, drawing X2's NMOS output stage under its PMOS and turning
xmcp so that gp takes its inner column brought them to 29.5 and 39.9 fF and X2 to 46.76
degrees at tt, but 44.43 at ss_cold and 44.99 at ff_hot (`signoff sim signoff/ganocap.toml
stab --corner ss_cold,ff_hot`). About 17 fF of gp and 22 fF of gn sit in the devices' own gate
rows and diffusion columns, which no routing removes. The Miller caps and their twins went
from 26 to 29 um (wc_x2), which the U2 layout holds beside W2's 22 um pair. The larger pair
(30 um) does not fit over the input pairs. Runs on the whole extraction, 30 samples at
ss_cold (`signoff sim signoff/ganocap.toml stab --corner ss_cold,ff_hot`):

| X2 and twins, W2 | least of 30 samples, ss_cold | nominal at ff_hot (X2, W2) | verdict |
|---|---|---|---|
| 26 um, 22 um | 43.89 deg | 44.73, 44.22 deg | missed |
| 28 um, 23 um | 45.37 deg | 47.41, 49.18 deg | too close to 45 |
| 29 um, 22 um | 46.16 deg | 48.59, 46.56 deg | kept |

**W2's margin at ff_hot.** W2 fell to 44.85 degrees at ff_hot, because its sp and then its sn
track ran beside its ncas bias track across the block (28 fF). The channel now puts the rails
between them, which gives 47.09 degrees on U2's own extraction.

**Supply ripple onto c in U2.** psrr_1k read 59.78 dB at ss_hot and 1.5 V on the whole
extraction, against 60 dB. c coupled 9.09 fF to X2's pt and 2.74 fF to W2's pt, and pt follows
vdd. The Miller MIMs over the input pairs were taken for the cause, but with X2's pt plate
removed from a trial extraction c still coupled 8.90 fF to it: most of it came from y's met3
channel track, which ran 68 um beside X2's pt track. W2's part did come from its MIM over z's
gates. c's two tracks now run between two vss shield tracks, and a met2 vss plane lies under
the Miller plates only where c's gate runs pass beneath, so that pt gains little capacitance to
vss. The script fails when a c shape under a MIM plate has no vss metal between. c to pt fell
to 0.67 and 0.46 fF, and psrr_1k reads 61.03 to 64.36 dB over the corners and both reference
ends (`signoff sim signoff/ganocap.toml psrr --corner tt,ss_cold,ss_hot,ff_hot --at
vref=1.2,1.5`, commit 0ea1ac6). The planes and shields add 6 to 13 fF to
the pt and f2 nodes and cost W2 0.07 degrees at ff_hot.

**One shield cost noise.** With c's tracks between one shield and fbw, the noise at tt rose
from 39.957 to 39.963 uV, because c lost capacitance to quiet nets. The second shield brings it
to 39.953 uV (`noise`, tt).

**Planes against the riser landings.** Lifting the PMOS rows for the shield rows put W2's plane
on the far strip's riser landings, and left 4 um2 of c's poly uncovered. The Miller bottom
plates now stop 0.3 um under capm with a tab down to each drop, and the class-AB row gives up
its free channel row (2.2 fF more on pab). A plane for a run outside every plate was first
drawn empty at the origin.

**Magic's reading of met4 over capm.** Of the 18.6 fF that the whole extraction gives from c
to vdd in the core, about 2.8 fF is real. An extraction of gcm_core with capm placed between
met3 and met4 in a copy of Magic's tech file, so that capm shields met3 from met4, gives 2.84
fF, and a hand count of c's met4 over the vdd twin's capm (56 um2 at 84 aF/um2, 4.7 fF of area
term with fringe) agrees in size. The rest is the extraction's reading, so the psrr rows are
pessimistic there. Nothing was changed for it.

**Loop margin at ff_hot under mismatch.** One run of `stab` with 30 samples at ff_hot, outside
CI, gives a least margin of 44.87 degrees (W2, sample 9) on the design of commit 0ea1ac6, and
44.74 degrees (W2, sample 20) before the planes. Both are below 45. The locked mismatch row
holds tt and ss_cold, where the least of 30 samples is 46.26 degrees, so this is recorded and
not gated. W2's nominal margin at ff_hot is 46.49 degrees.

## Drawn top (ganocap)

**y1 left open.** lvs of ganocap_open found U1's input pair gates on a net of their own: the
y1 drop ended 0.1 um short of the label that names the port. The drop now ends under its
label.

**Met3 pads below the minimum area.** Via stacks that pass through met3, and a one-point track
for fbx1, left met3 below 0.24 um2 (m3.6). Each passing stack gets a 0.5 um pad and a short
track keeps the least length.

**Core's vss drop on c.** With the twins at 29 um the core's resistor array moved right, and
the vss drop, placed at a fixed distance in the core, landed on c: the extraction stopped with
c and vss shorted. The core's vss pin is now labelled on its tie column, and the top reads
the point from there.

**Area.** The whole takes 83,800 um2 against the 45,000 um2 budget. The leaf blocks alone add
up to 68,700 um2 (U2 35,519, core 16,602, U1 12,007, bias 4,571), and C1 over U2's resistor
array takes back 10,404 um2, so even a floorplan without any gap would need 58,300 um2. The
bias row (256 um) sets the width of its band, and the stacked bands leave about 30% of the box
empty. One other floorplan was estimated but not drawn: the bias below U2 and the core turned
a quarter, so that the twins and the R1 and R2 array stand above U2's array and U1 beside
them, at about 65,000 um2. Neither reaches the budget without redrawing U2's device rows and
the bias row more compactly.

**Operating point at tt and 1.2 V.** On the whole extraction Newton, gmin stepping and source
stepping all fail at tt with the plate at 1.2 V (and in about half of the mismatch samples
there), and ngspice falls back to a transient op that runs only 10 us and leaves the plate 60
to 72 mV short. The ac, psrr and step benches were linearised or started at that point. We
found no circuit cause. The schematic converges by Newton at every corner and both reference
ends (`signoff sim signoff/ganocap.toml dc --schematic --samples 0`, all four corners), and on
the extraction Newton converges from a nodeset on every node at the settled point, to within
15 uV of the end of a 1 ms transient, so there is one state near the reference. Whether a deck
falls back also changes with small differences in the netlist (at ss_cold and 1.2 V the ac
deck falls back and the dc deck does not), which points to the starting point of Newton on
the larger matrix. The injector and the clamp are off there. Every bench through the
multiplier now lets the fallback run 1 ms (optran) and prints how far the plate still moves
over 100 us from its operating point, held under 0.1 mV by the *_settled rows. In runs at all
four corners and both reference ends (commit ec0f250) every plate moved by less than 1 uV,
and in 60 mismatch samples of the ac and dc benches at tt as well. The fallback's cost hardly
depends on its length: with six copies of the multiplier (the recover deck at tt and 1.2 V)
the op and its check run took 2.1 to 2.3 minutes whether the fallback ran 300 us or 1 ms, and
skipping the Newton attempts saved nothing.

**A figure printed twice.** The first dc deck that read its figures from a transient printed
error_mv from both a meas and an echo, and CI refused the row because a sample must give one
value. Each figure is now printed once.

**Operating point of the stab bench.** The stab bench broke each loop with 1 GH to the output
and 1 F to the test source, so Newton had to find its point: a transient fallback sees every
loop open. A first settled check ran its 100 us transient through those breaks and had not
finished after 15 minutes at tt, and a second one shorted the breaks for the check. With U2's
shields and planes drawn, Newton then missed the point at ss_cold (no margin came out), and in
two of 30 samples at ss_cold its converged point sat 0.12 to 0.16 mV from the settled one,
because the plate's DC level is set by a loop of very high gain and Newton's tolerance is
looser than that. More nodesets let Newton converge at ss_cold but not in other samples, and
in eleven samples of 120 the filter loop then read a margin near 0 from numerical noise in the
1 F break above 20 kHz (the same noise as in the buffer_loop bench at -40 C). A series source
as the break (0 V at DC) kept the loops closed but let the output carry its own feedback
gate, and W2 read 44.62 degrees at ff_hot against 46.49 with the old break. Each break is now
a unity-gain probe that drives the gate with the output's voltage plus the test source: the
loop is closed at DC and in the transient fallback, the output carries no gate load, as with
the old break, and no 1 F element is left. The margins equal the old break's to 0.001 degree
at every corner (`signoff sim signoff/ganocap.toml stab --corner tt,ss_cold,ss_hot,ff_hot
--samples 0`), and the bench takes the same 1 ms fallback and drift check as the others.

**Pulses inside the check run.** The `recover` bench pulses w2, q and x2 at 5 us, so a 100 us
check run from its operating point would have read the pulses as drift. The pulse time is a
parameter, moved past the check run and back with alterparam.

**LVS of the whole.** lvs of ganocap stopped on one NMOS of the bias block's sink row, which
signoff found joined to its net only through the substrate. The top placed the bias block's
vss via stack at a fixed offset into the block (6.0 um in, 1.7 um down), which with the block
mirrored lies over the gate of the first sink device, where there is no met1. The stack ended
on a floating pad, and every source of the block's vss reached the trunk only through the
substrate. The simulated extraction already joined them through the substrate node, so no
figure moved. The top now joins the block's vss at its own met1 label on the tie row, and
every other join (x1, x2, w2, q) reads its point from a label of the core. lvs of ganocap
passes (`signoff run signoff/ganocap_top.toml --only drc,lvs`, commit 87d4fe7).

**Model fit on the whole extraction.** The model bench stopped at ss_cold and ss_hot because
the noise on c no longer fit white plus flicker (the fit missed by 32%, and by 24% at tt). Above
about 30 kHz that noise rises with f: X2's voltage noise drives its own Miller caps, Z2 copies
that current into C1, and the twins take back only the part that follows c. The fit now has a
third term whose density rises as f, fitted over the noise row's band (10 Hz to 200 kHz), and
misses by 7.7 to 8.1% at every corner at the same 30% tolerance. The model carries it as a
flicker source of exponent -2 across Ceq, which adds no capacitance (a noise voltage behind a
capacitor would have put about K times 3.4 pF across Ceq). model_corner, model_gp and
model_noise are met at every corner, and the clamp fault fails model_gp again
(`signoff sim signoff/ganocap.toml model --corner tt,ss_cold,ss_hot,ff_hot`, commit ca041e8).

## Model (ganocap.va and its fit)

**Rnet without X1's own delay.** The first fit took Rnet as X1's output resistance less the
chain delay over Ceq, and gave +98 Ohm at tt against -10 Ohm from the transistors' impedance
(`model`, `ac`). X1's delay as a follower from c to the plate, 75 to 98 ns over the corners,
is the largest term. The fit now subtracts it, and the part of the conductance on c that grows
as f squared (a lag of 30 to 40 ns), and the model's Rnet lies within about 3 Ohm of the `ac`
bench's at every corner.

**Chain delay from open mirror decks.** With x2 open, the mirror decks missed X2 and Z2 leading
by about 12 ns at ff_hot. The chain delay now comes from one deck with bias, U1, U2 and the core
joined and c held on a source.

**Model quieter than the part.** The model first carried only the noise current on c. In the
20 kOhm, 2 pF filter it gave 37.56 uV from 10 Hz to 200 kHz at tt against 41.28 uV from the
transistors, so a simulation with the model passed the 40 uV noise limit that the part misses.
X1's own voltage noise sits in series with the plate and is not low-passed by the filter. The
model now has a series noise voltage (white and flicker) fitted from the plate with c held, and
the `model` bench holds the two integrals within 5% (+0.23 to +0.42% at every corner, working
tree of 2026-12-25 at commit 75b4fef).

**Conductance on c read from gmin.** The default gmin of 1 pS on every junction added about
2 pS on c, as much as the devices. The c-node deck sets gmin to 1e-18.

## Measurements

**Charge over a moving window.** The step bench took the pre-step conductance from 5 to 20 us,
while the plate still rose from 1.144 to 1.173 V after the transient fallback (tt, whole
extraction). The capacitive current in that window read as a conductance of -6.1 uS, and
subtracting it over 480 us gave k_tran 43.24, where i = C dv/dt on the same waveform gives
51.0. The charge measurement now fails when either window's slope, carried over the span of
the measurement, would move the plate by more than 0.5% of the step (test case
step_unsettled). The step comes after 100 us at 1.2 V, found in the reference's waveform, and
k_tran reads 50.97 to 51.27 over the corners (`step`, commit ec0f250).

**Phase margin of a loop broken inside the multiplier.** The first extractor took the first
unity crossing of the return ratio and failed on X1, X2 and W2 (`stab`, tt): with the loop
broken in place, the filter loop makes the return ratio cross unity near 8 kHz as well as at
the local crossover. The extractor now takes the least margin over every crossing.

**C1 from a fast ramp in the start-up bench.** C1 was first taken from a 1 us ramp in the
transient and read 1% low, so K read 51.0 against 50.5 from the `ac` bench. ngspice takes a
backward-Euler step after each breakpoint, so the trapezoid sum of the current no longer
equals C dV over so short an edge. A 100 us ramp gives 50.5.

**Loop gain read from numerical noise at -40 C.** The `buffer_loop` bench fed each broken loop
through 1 F, and at -40 C the W2 loop gain near its crossover jumped by up to 2.75 dB and 15
degrees between neighbouring frequency points, so buffer_pm_w2 read anywhere from 45.8 to 64.2
degrees over a 20 mV sweep of the reference (crossing runs in doc/crossings.md). A coupling
of 1 uF, with each loop read as the ratio of output to feedback input, gives a smooth curve
and 55.3 degrees there.

## Output noise

The integrated output noise at tt (`noise`, 10 Hz to 200 kHz) stayed above its 40 uV limit
for three attempts. Each line gives the figure and the largest groups that the bench printed.

| attempt | change | noise | largest groups |
|---|---|---|---|
| 1 | first cut | 61.5 uV | X1 39.9, X2 32.3, Z2 27.1, W2 17.2 uV |
| 2 | cascoded output pair, folding sinks at L=20, X2 and W2 input pairs W=40 L=8, X1 tail 4 uA | 49.7 uV | X2 27.8, X1 26.1, Z2 25.3 uV |
| 3 | X1 input pair W=80 L=2, W2 input pair W=80 L=4 at 4 uA, X2 and Z2 NMOS at L=4 | 42.0 uV | X2 24.9, Z2 22.1, X1 18.9 uV |

In the third attempt a wider X1 stage at 8 uA reached 40.0 uV with every small-signal row met,
and was dropped for the start-up limit cycle above. Source degeneration of the folding sinks
does not fit the present bias: the class-AB stack sink shares their gate line and has 0.09 V of
Vds at ss_cold in X2, so it needs a bias branch of its own.

## Loop margins with the load in place, and the noise on the schematic

**Margins read with the gate unloaded.** The stab bench drove each broken gate from a unity-gain
probe, so the driving output never carried the gate and its wiring, and only the voltage ratio
at the break was read. Broken with the load kept, by a series voltage and a shunt current
injection (Middlebrook's double injection, Tian's method), W2 read 43.19 degrees at ff_hot
against 46.5 from the probe, and X2's least of 30 samples at ss_cold 44.90 degrees against
46.2. W2's Miller caps (22 um) and X2's (29 um) had been sized against the probe. The fb
gates of W=80 L=4 and W=40 L=8 input pairs load w2 and x2 near their crossings, and U2's
drawn gp and gn (29.7 and 40.4 fF) take 4 degrees off X2 at ss_cold: the X2 loop of that
stab run, rerun alone in ngspice with the extracted capacitors on gp and gn left out, read 49.9
against 45.8 degrees. Fix: W2's Miller
caps at 24 um, and X2's cap to f2 and its twin to vss at 32 um, the cap to pt and its twin to
vdd staying at 29 um.

**X2's output impedance after the larger cap.** With the cap to f2 at 32 um, CI gave rx2 (the
greatest real part of X2's output impedance to 200 kHz) 10,249 Ohm at ss_cold against 10,000:
that real part grows about as f squared over X2's unity-gain frequency times its second
pole, and the cap lowered the first. The second pole sits on gp and gn, whose capacitance is
mostly the channels of X2's class-AB devices (W=20 L=3); the buffer deck of an ss_cold run
with X2's f2 cap at 33 um, rerun in ngspice without the extracted wiring capacitors on gp and
gn, read 9,102 Ohm against 10,450. Fix: those devices at L=2.5. rx2 reads 8,816 Ohm at ss_cold,
W2 49.09 degrees at ff_hot, X2 47.38 degrees at ss_cold and 46.47 over 30 samples there
(signoff sim of the buffer and stab benches).

**Noise sized onto the limit.** With exactly 10 uA into ibias, the schematic gave 40.04 uV at tt.
The bench had driven ibias from 10 uA with 20 MOhm from vdd beside it, which put 10.09 uA into
the pin and took 0.03 uV off, and the locked row was judged on the extraction only. X1's
folding sinks gave 184 uV2 of the 1603 uV2, all above the filter corner. Fix: X1's input pair
at W=160 L=1 in place of W=80 L=2, the same gate area nearer weak inversion, so its larger gm
divides the sinks' noise down. The schematic gives 39.31 uV and the extraction 39.26 uV at tt.

Attempts left out, each run on the schematic (signoff sim at the named corner):

| change | gain | why it was left out |
|---|---|---|
| X2's two Miller caps and twins at 31 um | X2 +1.1 degrees at ss_cold | psrr_1k fell 1.1 dB at ss_hot (to 59.3 dB) and noise rose 0.27 uV: the cap to pt carries vdd's ripple into x2 |
| X1's tail at 6 uA, both Miller caps at 32 um | noise 39.04 uV, with X2's caps at 31 um and W2's at 24 um | psrr_1k fell 1.0 dB at ss_hot, for the same reason on x1 |
| X1's tail at 6 uA, caps 26 um to pt and 38 um to f2 | noise 38.97 uV with X2's f2 cap at 34 um and W2's caps at 24 um; psrr kept | the folding sinks at W=32 are drawn as two fingers of L=20, and U1 grew from 12,007 to 17,201 um2 |
| X1's tail at 6 uA, caps at 26 um | noise 38.72 uV | X1 fell to 43.1 degrees at ff_hot |
| X2's tail at 3 uA | noise 39.40 uV | X2 fell to 44.1 degrees at ff_hot |
| X2's cap to f2 and its twin at 34 um | X2 47.87 degrees at ss_cold on the extraction | stretch phase_wide at ss_hot fell from -113.65 to -115.79 degrees; at 32 um it reads -111.40 |
| X2's class-AB devices at L=2 | rx2 6,339 Ohm at ss_cold | at ff_hot the real part of X2's output impedance at 1 kHz turned negative (-321 Ohm), the impact ionization that the buffer's comment warns of |
| X2's class-AB devices and folding current at kab=4 | rx2 6,980 Ohm at ss_cold | the 300 uA pulses of the recover bench left X2 in its limit cycle at ss_cold and ss_hot (288 and 314 mV) |

**Planes under larger MIMs.** With W2's caps at 24 um and X2's cap to f2 at 32 um, the MIMs,
which hang from U2's top edge, came 2 to 3 um further down over the input pairs. The vss plane
under the first one then lay across a run of fb gate risers that land above the plane's top,
which the plane's own check missed (it looked only for landings below the plane's top), and
shorted vss to fbw and fbx. The top edge now rises until every MIM's plane clears the landing
of every met2 riser under it, which puts U2 1.8 um taller, and the plane's check reads every
riser in its span and stops the script if one still comes down through the plane. The two pairs no longer fit side by
side over the middle wells, so W2's pair packs against X2's and reaches over W2's output well,
clear of its gp and gn gates.

**Two of U1's columns on one x.** After U1's input pair changed shape, the top's column from
U1's fbx track landed 0.3 um from the vss column, both on met4, and lvs of the whole found x1
on vss. Each column from U1 now keeps 0.8 um from those taken before.

**A new draw of the DC error's seeds.** X1's input pair drawn as more, shorter fingers changes
the order of the devices in the extraction, so the fixed mismatch seeds land on other devices.
The 30-sample DC error went from -12.2 to 13.2 mV at tt to -18.3 to 16.4 mV, and to -19.0 mV at
ss_cold. X1's offset does not reach the plate at DC (no current flows through the source
resistor there), and on the schematic the same seeds give 14.27 mV with the pair at W=80 L=2,
W=160 L=1 or W=320 L=1, so the move is the new draw, not the pair. The next redraw of U2 (X2's
class-AB devices at L=2.5) drew the seeds again: -15.95 to 14.65 mV over the corners in CI of
commit c9d087b.

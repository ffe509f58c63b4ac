====================
Two-stage HBT driver
====================

The driver is a two-stage inductorless differential class-A amplifier for a
64-QAM transmit path, built only from Kemlay primitives. This datasheet
describes it as sized stage by stage over the five corners (Kemlay
architecture, section 3.3, and the driver sizing record), laid out from the
same cells, and signed off on the netlist extracted from its layout.

The netlist netlists/driver/driver.spice is written by
designs/driver/schematic.py, and the layout build/driver/driver.gds by
designs/driver/layout.py, both from designs/driver/sizing.toml alone. ``make
build`` writes both into build/driver, and the sign-off holds the committed
netlist to the built one. The figures of sections 3 to 6 come from one run of
``signoff run signoff/driver.toml`` at commit 9797680 on the netlist that
Magic extracts from the layout with wire capacitance, at the five corners of
the specification and with ten fixed-seed mismatch samples where a row asks
for them. The schematic's figures beside them come from the run at commit
549ceec. The corner tables and the plots are written by ``make doc``. Since
de63b6e the output pair's ballasts lie 0.04 um lower, for rule M1.e, and a
run at that commit gave every corner figure of the rows within 0.01 % of the
run at f4769cf. Its mismatch samples drew other figures, and its misses stand
in signoff/pending.

1. Design
=========

1.1 Circuit
-----------

Two emitter-coupled pairs stand in cascade. The input reaches the stage-1
bases through coupling capacitors. Stage 1 is an hbt_array pair of six
npn13G2 a side, each with its own rppd ballast, so that the parallel ballast
of a side is its degeneration. Its rppd loads hang from a level-shift
resistor that carries the whole stage-1 current from VCC and lowers both
stage-1 collectors together. The stage-1 collectors drive the stage-2 bases
directly. Stage 2 is a second hbt_array pair with rppd loads from VCC, and
its collectors drive the 50 ohm loads through coupling capacitors.

Both tails and the input bias come from one bias_mirror of sg13_hv_nmos,
fed by IREF into a reference unit of two 52 um fingers, 104/1.3 um. Its
output units have two 104 um fingers each, twice the reference's width,
which halves the MOS count of the transient benches (Kemlay architecture,
section 5). Counted in reference units, the outputs hold 42 for stage 1, 194
for stage 2 and 2 for the input bias. A finger twice as wide carries about
4.5 % less current per um at tt (benches/cases/hv_finger_width.sp), which
the sizing's counts include. The bias copy
pulls its current through a resistor from VCC, so that the input common mode
sits a drop below VCC proportional to IREF, decoupled to VSS and fed to each
base through a bias resistor (review of the changed plan, C1). A capacitor
array decouples VCC. Every part carries a p guard ring tied to VSS, so the
driver has no NW port.

1.2 Parts
---------

The parts and the drawn parameters that schematic.py chose for them are
listed in the next table. Each resistance and capacitance of sizing.toml
becomes the first geometry, in the order of kemlay.values, whose drawn cell
meets its current rating at 125 C. A ballast is one rppd whose value is the
stage's degeneration times its devices a side.

.. include:: figures/driver_parts.rst

Every part meets its current rating. The output stage's six Nx=4 devices a
side carry about 1.6 mA each.

1.3 Layout
----------

designs/driver/layout.py places and routes the driver from sizing.toml
alone, and ``make build`` writes build/driver/driver.gds beside the netlist.
It places the very cells that schematic.py draws for the netlist, so each
part's layout and its subcircuit come from one call, and nothing of the kit
is placed but the SG13_dev PCells inside them. The layout is shown below.

.. image:: pictures/driver.png

The signal runs from left to right through the input capacitors, stage 1,
stage 2 and the output capacitors, about a horizontal axis. Each pair is one
interleaved hbt_array turned upright, with its middle tap on the axis, so
that both sides share the axis as their centroid. The loads, the base
resistors and both capacitor pairs are centred on the axis as well. The
lines of side A run above the axis and those of side B below it, at mirrored
heights. Inside a primitive the two sides' bars lie side by side, so a line
of side A crosses the outer bar of side B where the order of the bars asks
for it. The tail mirror lies below the axis, and its four outputs rise into
a channel under the pairs, from which each tail runs on TopMetal1 to its
pair's middle tap. The bias network sits above the axis left of stage 1,
and the VCC rail runs along the top on TopMetal1 with the decoupling
capacitor under it. A p ring surrounds the whole, and every part's ring is
joined to its neighbour's or to the outer ring by Metal1.

Every route is rated for the current of its sized branch, and the current
check of the library (Kemlay manual, section 6) runs on the whole driver in
``make build`` and refuses a short route. The sized currents lie above those
of the dc bench at the hottest corners, where the supply current is at most
23.31 mA against the 23.8 mA that the mirror's units give at 100 uA each. The
check finds 691 conductors within their ratings at 125 C, the most used the
tail mirror's own stage-2 output at its rating.

Every port is labelled on metal in the top cell and reaches the outline
on its side, as section 2 gives.

The path-resistance check of the library (Kemlay manual, section 7) runs on
both pairs in ``make build``, up to where each net leaves the route, the tail
mirror's output bar for the emitters and the load's bar for the collectors.
Its figures are given in the next table.

=======  =======  =====================  ==================  =====================
Pair     Ballast  Largest emitter path   Emitter spread      Largest collector path
=======  =======  =====================  ==================  =====================
stage 1  169.7    5.685 (3.35 %)         1.713 (1.01 %)      7.782
stage 2  45.7     1.584 (3.46 %)         0.534 (1.17 %)      2.524
=======  =======  =====================  ==================  =====================

The figures are in ohm, with the share of the device's ballast, against at
most 5 % for the largest emitter path and 2 % for the spread, from ``make
build`` at 9797680. The tails run on TopMetal1 6 um and 10 um wide, wider
than their currents need, since the route from the mirror is shared by every
device of a pair and adds to each path. At 3.4 um, stage 2's largest path
was 4.84 % of its ballast, and both fault copies of section 8 went past 5 %.

2. Ports
========

The ports of the subcircuit driver are given in the next table, with the
metal and the side of the layout that carry each one.

======  ==========  ======  ================================================================================
Port    Metal       Side    Use
======  ==========  ======  ================================================================================
INP     Metal5      left    positive input, coupled to the stage-1 base of side A
INN     Metal5      left    negative input
OUTP    Metal5      right   positive output, coupled from the stage-2 collector of side A
OUTN    Metal5      right   negative output
IREF    Metal5      left    reference current into the tail mirror, 100 uA
VCC     TopMetal1   top     supply
VSS     TopMetal1   bottom  ground, substrate, every guard ring, and the return of the source and the loads
======  ==========  ======  ================================================================================

3. Normal operation
===================

Every bench drives INP and INN from a 100 ohm differential source, loads
OUTP and OUTN with 50 ohm each to VSS, and feeds IREF from an ideal source,
as the specification's corner parameters give them. The figures at each
corner without mismatch are given in the next table.

.. include:: figures/driver_corners.rst

With ten mismatch samples at tt, the transducer gain spans 22.38 dB to
22.52 dB and the supply current 22.98 mA to 23.34 mA. After extraction the
driver meets gain, idd, noise_out, nf, evm and eps at every corner (section
6). The least gain is 20.06 dB at slow_hot, 0.06 dB over the row, where the
schematic gave 22.23 dB. The wiring capacitance of the layout lowers the
frequency where the gain falls 3 dB under its value at f0, at slow_hot from
3.89 GHz to 3.58 GHz, and with it the gain at f0. The gain peaks below f0,
and f0 lies past the upper -3 dB edge measured from that peak. The stretch
rows for the bandwidth and for the index at 0 dBm are missed, and the
stretch noise figure of 4 dB is met with the source at the corner
temperature, while with the source at 290 K it is missed at slow_hot and
hot_low_r. The schematic's figures at each corner are given in
the next table, from the run at 549ceec.

.. include:: figures/driver_corners_schematic.rst

4. Device voltages and power-up
===============================

The project's own rows hold the device voltages to the ratings of the SG13G2
Process Specification, listed in the next table.

=============  ================================  ========  ============
Device         Voltage                           Rating    Section
=============  ================================  ========  ============
npn13G2        Vce while carrying 1 uA or more   1.4 V     3.1, BVCEO
npn13G2        collector above base              3.8 V     3.1, BVCBO
npn13G2        emitter above base                1.0 V     3.1, BVEBO
sg13_hv_nmos   any two terminals                 3.3 V     2.4, VGS
cap_cmim       across the plates                 15 V      2.12, BVMIM
=============  ================================  ========  ============

The kit gives no figure for a base driven through resistors, so BVCEO holds
every HBT that carries current. The specification gives rppd and the
npn13G2 collector to substrate junction no voltage rating, so the power_up
bench prints their largest voltages without a row.
The kit's model card for sg13_hv_nmos warns at 1.6 V from drain or source to
bulk, which the driver passes with IREF off and at the bias copy's drain at
rest. That disagreement with the specification is listed in signoff/pending
under kit:sg13_hv_nmos_vdb_max.

The dc bench holds the rest point at five corners with ten samples at each.
Over those 50 runs after extraction the largest Vce is 0.928 V and the
largest forward base-collector voltage 0.184 V, both at cold_high_r sample 3,
against 0.995 V and 0.194 V on the schematic. The least headroom above
saturation is 0.603 V for the stage-1 tail and 0.386 V for the stage-2 tail,
at slow_hot samples 7 and 2, as on the schematic within 2 mV. The headroom is
the least over every unit of a tail's output.

At the drive that delivers the QAM record's peak envelope power, -1.40 dBm,
the tone bench holds every HBT carrying current to BVCEO, with 1.108 V at
cold_high_r. The stage-2 base-collector junction is forward biased there by
0.266 V to 0.276 V at the five corners, inside the 0.3 V of the row, but by
0.275 V to 0.331 V on the ten samples at tt and at slow_hot, the most at
slow_hot sample 5, 7 of them over. The schematic gave 0.382 V with 12 over.
Direct coupling sets that junction (design review, DR2), and the miss is
listed in signoff/pending.

The power_up bench sweeps IREF from 1 uA to 100 uA in steps of 1 uA at the
corner's supply and again at 2.625 V. It runs IREF = 0 on its own, at the
corner's supply and swept over the specification's supplies from 2.375 V to
2.625 V, where an HBT that still carries 1 uA or more is held to BVCEO as well.
Every figure stays inside its rating at every corner. With the input
bias proportional to IREF, the largest Vce while carrying current is that of
the full IREF, as the corner table shows. With IREF off the largest voltage
on an sg13_hv_nmos and on a cap_cmim is the whole 2.625 V, and no junction
of an npn13G2 is reverse biased by more than 0.5 uV.

5. Stability
============

The stability bench runs ngspice's .sp analysis with a 50 ohm port on each
of INP, INN, OUTP and OUTN from 0.1 GHz to 100 GHz, and converts the
four-port matrix to its differential and common-mode parts, referred to
100 ohm and 25 ohm. mu_min is the least Edwards-Sinsky factor of both.

The differential mode is unconditionally stable at every corner after
extraction, its least factor 1.011 to 1.018, where the schematic gave 1.33
to 1.46. The common mode is not, at -2.09 to -2.66 after extraction against
-2.10 to -2.61 on the schematic. The common mode settles only with the
source and the loads returned at the VSS pin. An inductance between VSS and
the ground of the source and loads, such as a bond wire to a board ground,
lets it oscillate. The common-mode factor falls below 1 between 1.0 GHz and
4.5 GHz on the schematic, because the drain capacitance of the stage-1 tail
loads both emitters in common mode and gives the stage-1 bases a negative
input resistance. The case deck
benches/cases/stability_tail_capacitance.sp (``make cases``) shows it. On
ideal tail sources the common mode holds 1.31 at tt, and with the 2.12 pF
that the stage-1 tail output shows at 100 MHz it falls to -2.94, in a run of
the deck at commit 3d724af. None of
the common-mode levers of Kemlay architecture, section 3.1, lifts the
factor above 1 (driver sizing record, section 1), and the row mu_min is
listed in signoff/pending with its figures.

6. Compression and EVM
======================

The compression index is eps = abs(H - Hhat) / abs(H) of the second
reference, "A computationally efficient approach for the design of RF power
amplifiers", section "Power amplifier design", with H the small-signal gain
and Hhat the first-harmonic gain at the drive that delivers -5 dBm. The
extracted driver meets the row eps on its ten samples at tt, 1.131 % to
1.194 %, and at every corner, the most 1.753 % at hot_low_r, where the
schematic gave 1.560 % and the first cut 2.289 %. The compression is AM/AM,
with the phase within 0.08 degree at every corner. At 0 dBm the index is
3.13 % to 6.66 %, over the 5 % of the stretch row at slow_hot and
hot_low_r.

The qam bench measures the gain at 12 drive levels and passes the record
through those AM/AM and AM/PM curves. Its EVM at -8 dBm average is 0.244 %
to 0.500 %, the most at hot_low_r, inside the row's 1.0 %, where the
schematic gave 0.219 % to 0.444 %. The record's peak lies 6.60 dB above its
mean, and there the gain has fallen by 0.18 dB to 0.37 dB. The curves and
the constellation at tt are shown below.

.. image:: pictures/driver_am_am.png

.. image:: pictures/driver_am_pm.png

.. image:: pictures/driver_constellation.png

The EVM of the curves is compared with a transistor-level transient of the
modulated carrier on the schematic at tt, on a record of 16 symbols with a
filter span of 6 symbols, at a drive whose peak reaches 0.098 V of source
(tests/test_tone.py, test_evm_of_the_transient_agrees_with_the_curves). Both
paths are demodulated by the same code, the model being fed with the
transient's own source envelope, and the transient's group delay is taken
out by the receiver's timing before the one gain correction. In a run of
that test with the curves' transients held at IREF in their lead-in
(section 7) on the sized driver, the transient gave 3.267 % and the curves
3.330 %, and the two sets of symbols lie 0.221 % apart, a fifteenth of the
EVM. The test
holds them within 10 % of each other and within a quarter of the EVM symbol
by symbol. That bound catches a factor of two in either figure, while
leaving room for the memory of the bias network and of IREF, which the
curves do not have. The sign of AM/PM is held by the
phase-lead network of section 7, since the driver's own AM/PM is too small
to show in the EVM.

7. Benches and their comparisons
================================

The benches dc, power_up, ac, noise and stability are plain ngspice decks
under benches/driver, and kemlay.measure computes their figures from what
each deck writes in its run folder. The benches tone, tone_0dbm and qam are
commands of kemlay.tone, which fill the templates benches/driver/tone.sp and
benches/driver/qam.sp, run each deck in the run folder, and fail when a
simulation or a search fails. A tone transient runs whole carrier cycles at a
fixed number of points a cycle, and the phasors are taken by a DFT over its
last cycles. The drive for a rated power is found by a secant on the
delivered power in dB, started from the small-signal gain, and H comes from
the same transient at a drive below the found one (design review, DR7). The
settings of kemlay.tone are given in the next table, which ``make doc``
writes from the module.

.. include:: figures/tone_settings.rst

The slow component of a tone transient is the tail mirror's reference
node, IREF. On the first cut it carried about 97 pF of gates on the
0.93 kohm of the reference unit, a time constant of 90 ns, as an .ac run of that node at tt shows with
its pole at 1.77 MHz. When the drive sets in, the mean of the stage-2 tail
rises by about 1.7 mV at tt, and 7.2 % of a step there reaches IREF through
the gate-drain capacitance of the tail units. Left alone, IREF still stood
61 uV above its operating point in the window at tt, and the index read low.
Runs with the npn13G2 self-heating switched off (selft=0) kept that slow
drift. Runs with IREF held by an ideal source lost it and kept only a
component of about 6 ns, which vanished with selft=0 and stayed with the
input bias node held as well, so that component is the HBTs' self-heating.
Each tone transient therefore holds IREF through a small resistance at the
operating point of the small-signal deck for its first cycles and ramps the
hold to nothing before the DFT's window, so that the window sees the driver
alone, as the table above gives. A transient whose hold carries more than
the table's start current fails, since its held point is not the operating
point.

The case benches/cases/tone_settling.py (``make cases``) holds the bench
against settled runs. At tt and at hot_low_r it runs the bench's search and
index on the committed netlist, then at the drives found the index from
transients of the bench's length without the hold, and from settled runs
without it, which runs of 1920 cycles made for this comparison moved by
less than 0.0001 points. Its figures from the run at commit d727ed1, on the
tail drawn with a ring of dummy units, are given in the next table, in
points of the index.

=========  ========  ===================  =====================  ====================
Corner     Bench     48 cycles, unheld    1440 cycles, unheld    Bias of the bench
=========  ========  ===================  =====================  ====================
tt         1.6349    1.6029               1.6319                 +0.0030
hot_low_r  2.2894    2.2406               2.2860                 +0.0035
=========  ========  ===================  =====================  ====================

The bias left comes mostly from the self-heating, still settling in the
window, and in part from the 1 uV to 2 uV that the tails' drift sends onto
IREF after the hold lets go.

The comparisons of the next table are tests in tests/test_driver.py and
tests/test_tone.py.

=========  ================================  ==============================================
Bench      Prints                            Compared with
=========  ================================  ==============================================
dc         idd_ma, vce_max_v, vbc_max_v and  IREF times the mirror's units, within 3 %
           the tail headroom
power_up   largest voltage of each device    an npn13G2 and an sg13_hv_nmos held 0.01 V
           kind, with IREF = 0 apart         past and inside their ratings, and an HBT
                                             carrying no current left out of BVCEO
ac         gain_db at f0, bw_ghz             a degenerated pair worked by hand from its
                                             own gm, within 0.3 dB
noise      vout_nv, nf_db at f0              an L pad, whose noise figure is its
                                             available loss and whose output noise is
                                             4kT Re(Z), at 27 C and 125 C
stability  mu_diff_min, mu_cm_min, mu_min    the same L pad, whose factor follows from
                                             its ABCD matrix
tone       eps_pct, compression_db,          a behavioural cubic, whose index is
           phase_deg, gain_db beside         3 a3 A^2 / (4 a1), within 0.4 %, in both
           gain_ac_db, drive_dbm,            senses; a phase lead that grows with drive,
           vbc_peak_v, vce_peak_v            within 2 % and positive; a linear RC network
                                             and the driver at low drive, both under
                                             0.05 %; two HBTs in both orders for the
                                             peaks; a gain set by a slow node that the
                                             drive kicks, whose settled index is
                                             5 k ks A^2 / 420, within 1 % with the hold
                                             and over twice it without, in both senses
tone_0dbm  eps_pct at 0 dBm                  as tone
qam        evm_pct, am_am_db, am_pm_deg,     a linear RC network under 0.05 %, the phase
           papr_db, drive_dbm                lead's sign, and the transient of the
                                             16-symbol record at tt
=========  ================================  ==============================================

The noise bench counts the load's noise in vout_nv and leaves it out of
nf_db, since the next stage's noise is no part of this one's. It runs .noise
twice, with a noisy and a noiseless resistor of each load swapped by alter.

8. Extraction, faults and cost
==============================

The sign-off extracts the layout with Magic, with wire capacitance and no
wire resistance (Kemlay architecture, section 3.4). The extracted netlist
holds 354 devices, 272 sg13_hv_nmos, 28 npn13G2, 44 rppd and 10 cap_cmim, and
400 capacitors. One tone transient of 48 carrier cycles at 32 points a cycle
on it took 6.8 s of CPU at tt, with the benches' options
(benches/timing/driver_transient.sp, ``make timing``, at commit 9797680 on a
machine with a load of about 2), against 5.05 s for the first cut's
schematic on an idle machine.

ngspice's default solver, SPARSE 1.3, spent 147 s of CPU on one transient of
the tone bench at fast_cold on the extracted netlist, with the same 1550
time points as at tt and no step rejected. KLU took 6.3 s on the same deck,
and SPARSE 8.7 s on the deck without the hold on IREF. The tone and qam decks
therefore solve with KLU. Before that change, two of the qam bench's five
corners ran past the sign-off's time-out of 30 minutes.

Both driver faults of Kemlay architecture, section 1.3, are planted in a
copy of the project, rebuilt with ``make build``, extracted and run on the
rows they must fail, in the run at 9797680. The results are given in the
next table.

=====================  ========  ======================================  ==========
Fault                  Row       Figure on the copy                      Caught
=====================  ========  ======================================  ==========
mirror_ratio_doubled   idd       41.02 mA to 42.23 mA on ten samples     yes
emitter_area_halved    eps       1.019 % to 1.085 % on ten samples       no
=====================  ========  ======================================  ==========

The output devices run at about 0.8 mA a unit of Nx with their area halved,
far under the fT plateau, so eps stays inside its row, and the miss is listed
in signoff/pending.

The CPU time of the driver's sign-off is counted as runs a row times the
cost of one run, measured on the extracted netlist with the tone and qam
decks on KLU (benches/timing/budget.toml, which names the commands, the
commit 66e40b9 and the load). eps and vbc_peak_v come from one tone run a
sample. The 0 dBm index cannot come from the qam sweep, whose top level
delivers -0.45 dBm to -0.69 dBm, and the locked rows read it from
tone_0dbm. The counts, the costs and the lines of Kemlay architecture,
section 5, are given in the next tables, which ``make doc`` writes.

.. include:: figures/driver_budget.rst

The benches take 28.1 CPU minutes against their line of 18, listed in
signoff/pending under budget:driver_benches. The driver step of .ci/run on a
clean clone of ae12517 held to two cores took 34.5 CPU minutes, within the
35 of the three lines, and the whole run 57.7 within the plan's 58.

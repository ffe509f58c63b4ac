=============
Design review
=============

This table follows the findings of the plan's design review, DR1 to DR7, the
cases of its second review, S1 and S2, and the findings of the review of the
changed plan, P1 to P3 and C1 to C4 (Design review of the Kemlay plan, second
round), and the findings of its third round, T1 to T12, made on the measured
schematic. Each row gives the failing case, its severity, the fix or the reason
for none, and the test or run that covers it. A row whose covering test is not
built yet says so and names the planned part, which stands in signoff/pending
under the project's key ``planned:``.

1. Findings of the design review
================================

The findings are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Halving Nx of an oversized output array adds emitter degeneration and
       lowers eps, so the emitter_area_halved fault is not caught.
     - high
     - The output emitter count is the smallest whose peak current stays at
       or below 0.7 of the knee current. The patch halves Nx and keeps the
       ballast.
     - Run at schematic level on the first cut at commit 3d724af: the
       halved copy, Nx of every stage-2 device from 2 to 1 with the ballast
       kept, gives eps of 1.579 % at tt, 1.973 % at slow_hot and 2.347 % at
       hot_low_r, against the first cut's 1.635 %, 1.930 % and 2.289 %
       (tone bench with its lead-in hold, the copy's netlist through
       ``signoff sim``). Halving the array lowers eps at tt and raises it by
       at most 0.06 points at the hot corners, so the first cut would not
       catch the fault. The entry emitter_area_halved of
       signoff/driver.toml is built with the sizing, and the sized driver
       does not catch it either, as its row in signoff/pending and the
       driver sizing record, section 4, give.
   * - DR2
     - Direct coupling leaves the stage-2 base-collector junction forward
       biased at the record's peaks, and one mismatch sample saturates it.
     - high
     - A level-shift resistor over both stage-1 loads, stage 1 split into at
       least four interleaved devices a side, the real mirror from sizing
       step 2, and the SOA constraints.
     - Built: the interleaved pair of hbt_array, signed off as
       hbt_array_pair and as the driver's hbt_array_stage1, four devices a
       side in the order ABBABAAB, and the level shift of the driver
       schematic. The rows vce_max and vbc_max of signoff/driver.toml hold
       the rest point at five corners and ten samples on the schematic (the
       driver datasheet, section 4). The rows vbc_peak, with ten samples at
       tt and at slow_hot, and vbc_peak_corners hold the junction at the
       record's peak power from the tone bench. The sized driver meets
       vbc_peak_corners, 0.274 V at slow_hot, and misses vbc_peak on 12 of
       its 20 samples, 0.382 V at slow_hot sample 9, which stays listed (the
       driver datasheet, section 4, and the driver sizing record).
   * - DR3
     - Compression and gain are worst at 125 C with low-resistance passives
       and a slow HBT, a corner outside the first set.
     - medium
     - The crossed corners hot_low_r and cold_high_r are in the locked
       specification.
     - Built: every row of signoff/primitives.toml and signoff/driver.toml
       runs at all five corners. The rows gain_corners and idd_corners stand
       in where signoff judges a row with samples at the typical corner
       alone.
   * - DR4
     - Output noise grows with gain, so excess gain fails the 20 nV/rtHz row
       and the first estimate has no common window.
     - high
     - A gain window of 21 dB to 24 dB at every corner, a noise figure budget
       of 4.5 dB, and noise_out and nf as sizing constraints from step 2.
     - Built: the noise bench with its attenuator comparison,
       tests/test_driver.py (test_noise_of_an_attenuator_in_closed_form), and
       the rows noise_out and nf on the schematic, and the guarded rows of
       designs/driver/size.py from its step 2 (the driver sizing record,
       section 3).
   * - DR5
     - Transients with an extracted mirror of many fingers overrun the CI
       budget on two cores.
     - high
     - Short fixed transients, the 0 dBm figure at corners only, a 16-symbol
       EVM comparison in CI, and a resistor-degenerated mirror if needed.
     - Built: the step times that .ci/run prints on every run, with all the
       driver's benches, tone, tone_0dbm and qam among them, and the
       16-symbol EVM comparison in the tests. The tail's outputs use 80 um
       fingers, which halves their MOS count. The tone and qam decks solve
       with KLU, without which the extracted driver's cold corners ran past
       the time-out. The benches still take 28.1 CPU minutes against their
       line of 18, listed in signoff/pending under budget:driver_benches
       (driver datasheet, section 8).
   * - DR6
     - GDS is not committed, so on a clean clone and in a fault copy nothing
       is drawn and no fault can be caught.
     - medium
     - ``make build`` draws every layout and netlist, .ci/run runs it first,
       and every fault entry has build = "make build".
     - Built: CI on a clean clone, and the faults check of
       signoff/primitives.toml, which catches guard_ring_removed.
   * - DR7
     - With the small-signal gain taken from .ac, the compression index has a
       floor of a tenth of its limit, set by the HBT self-heating network.
     - medium
     - The small-signal gain comes from the same transient and DFT at 30 dB
       below the rated drive, with the .ac value printed beside it.
     - Built: tests/test_tone.py holds the index below 0.05 % on a linear
       RC network (test_index_floor_on_a_linear_network) and on the driver
       between drives 30 dB and 40 dB below the rated one
       (test_driver_index_floor_at_low_drive). The tone bench prints the
       .ac gain beside the transient one, 24.70 dB both at tt.

2. Cases of the second review
=============================

The cases are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With VCC on and IREF off, stage 1 draws nothing, the stage-2 bases sit
       at VCC and the tail node follows the emitters. The 1.2 V sg13_lv_nmos
       that forms the tail then holds about 2 V. The deck
       benches/cases/tail_without_iref.sp, run by ``make cases`` on the
       signed-off netlists of hbt_array_pair and bias_mirror_1_10_40 at
       2.625 V and 27 C, gave a tail node of 2.05 V with the mirror's gate
       at 35 mV.
     - high
     - The tail mirror is drawn with sg13_hv_nmos (row P1). A gating
       power-up bench sweeps IREF from 1 uA to 100 uA at 2.625 V, with
       IREF = 0 apart, and checks every device's rating.
     - Built: the power_up bench of signoff/driver.toml, whose rows
       off_hv_nmos and power_up_hv_nmos hold every sg13_hv_nmos to 3.3 V
       with IREF = 0 and over the IREF sweep at five corners, on the
       netlist extracted from the layout since commit 9797680.
   * - S2
     - vce_max_v, vbc_peak_v and mu_min are stretch rows, held only at
       schematic level. Extraction adds collector-base and interstage
       capacitance, so the extracted driver may oscillate into another
       passive termination, or push a junction past its limit, while every
       binding row passes at 100 ohm.
     - high
     - The three figures become binding rows of the project's own driver
       configuration, on the extracted netlist at all five corners, with ten
       samples for the voltages. vbc_peak_v takes its samples at tt and at
       slow_hot, one tone transient a sample (row C2).
     - Built: vce_max, vbc_max, the power-up rows and mu_min are binding
       rows of signoff/driver.toml at five corners, ten samples for the rest
       voltages. vbc_peak_v comes from the tone bench, in the rows vbc_peak,
       with ten samples at tt and at slow_hot, and vbc_peak_corners at five
       corners (rows DR2 and C2), beside vce_peak for Vce at the record's
       peak. All are judged on the extracted netlist since commit 9797680.
       mu_min and vbc_peak miss there, listed in signoff/pending, and
       vbc_peak_corners is met.

3. Findings of the review of the changed plan
=============================================

The findings are listed in the next table. Figures in the failing cases are
the review's own.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - With IREF off at 2.625 V the sg13_lv_nmos tails held 1.89 V to 1.98 V.
       An sg13_hv_nmos cascode fixed that but left 0.076 V above saturation
       at slow_hot.
     - high
     - The tail mirror is a bias_mirror of sg13_hv_nmos units of 80/1 um.
     - Built: bias_mirror with device sg13_hv_nmos, signed off as
       bias_mirror_tail with its ratio row mirror_ratio_error_tail at five
       corners and ten samples, and the driver's tail of 1:52:150:2 reference
       units, whose outputs have 80 um fingers.
       The rows tail1_headroom and tail2_headroom of signoff/driver.toml hold
       both tails at five corners and ten samples on the schematic, and the
       power-up rows hold every sg13_hv_nmos.
   * - P2
     - hbt_array's 1.2 um Metal3 tracks carry 2.4 mA against 8 mA a side,
       a 12-emitter pair's emitter track has 5.6 ohm end to end, and a
       one-row 1:40:160 mirror's source bus rose 165 mV.
     - high
     - Primitives take their port currents and draw tracks and vias for
       them, long tracks are tapped at the middle, the mirror is a
       two-dimensional array on a source grid, Kemlay checks its own current
       density, and hbt_array and bias_mirror are extracted with rc.
     - Built: kemlay.current, run on every cell by ``make build``, with
       tests/test_current.py. The rows hbt_current_spread_driver and
       mirror_ratio_error_tail of signoff/primitives.toml, on rc extraction.
   * - P3
     - One Metal1 band covers the p ring and the n ring, so the n-well sits
       on VSS.
     - medium
     - The n-well ring has its own band and port, NW.
     - Built: tests/test_guard_ring.py (test_well_ring_has_its_own_band), and
       the LVS of every pn set, whose netlists carry NW.
   * - C1
     - With a VCC divider bias, stage 1 carried 0.98 mA at Vce 1.63 V while
       IREF ramped at the cold corners, past BVCEO.
     - high
     - The input common mode is a drop below VCC made by a mirror copy of
       IREF, so Vce is largest at the full IREF. Every HBT carrying current
       is held to 1.4 V.
     - Built: the input bias of the driver schematic, a mirror copy of IREF
       through a resistor from VCC (designs/driver/schematic.py), and the
       row power_up_vce of signoff/driver.toml, which holds every HBT
       carrying current to 1.4 V over the IREF sweep at the corner's supply
       and at 2.625 V, at five corners. tests/test_driver.py
       (test_power_up_device_just_past_its_rating) places a device past the
       rating and just inside it.
   * - C2
     - Ten samples of vbc_peak_v through the 12-level qam bench would push CI
       to about 90 minutes on two cores.
     - medium
     - vbc_peak_v comes from one tone transient a sample, the qam bench runs
       at the corners only, and the budget has a line for each bench.
     - Built: vbc_peak_v comes from the tone bench, whose search for the
       record's peak power starts from the cubic through its two measured
       gains and took one transient in each of the 25 runs of the last
       sign-off. The qam bench runs at the five corners alone. The step
       times that .ci/run prints show both.
   * - C3
     - An hv unit at 250 uA leaves 0.224 V above saturation at slow_hot, so
       rppd source resistors are no fallback for a mirror with fewer fingers.
     - medium
     - The output branches use wider fingers at the reference's current
       density, and the extracted mirror's transient cost is measured.
     - Built: the parameter output_w of bias_mirror, and the extracted device
       count and transient time in the library manual, section 2.4. The
       fallback does not hold in this kit: its sg13_hv_nmos model gives four
       times wider fingers 7.7 % less current per um at tt
       (benches/cases/hv_finger_width.sp). bias_mirror_tail is the driver's
       own tail, whose 80 um output fingers carry 4.5 % less current per um
       than its 40 um reference, so its ratio row is missed by that
       systematic error and stands in signoff/pending.
   * - C4
     - The kit's current figures hold at 105 C while the driver runs at
       125 C, and a 100 ohm load of one 4 um rppd at 8 mA runs at 1.7 times
       the rppd figure with nothing to check it.
     - medium
     - The figures are derated to 125 C by Black's law, the rppd and contact
       figures come from the process specification, and resistor_array
       takes a current.
     - Built: tests/test_rating.py (test_derating_by_hand) and
       tests/test_current.py (test_load_of_one_narrow_rppd_is_refused), and
       the set resistor_array_load, 100 ohm at 8 mA.


4. Findings of the third round
==============================

The findings of the third round, made on the driver schematic as first cut,
are listed in the next table.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Row
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The tail's drain capacitance on the stage-1 common emitter node makes
       the common mode unstable, mu_min -2.71 at tt.
     - high
     - The sizing tries the common-mode levers of Kemlay architecture,
       section 3.1, in a case deck first and holds mu_min above 1 from its
       step 3.
     - The row mu_min of signoff/driver.toml,
       benches/cases/stability_tail_capacitance.sp, and
       benches/cases/common_mode_levers.py, whose table in the driver
       sizing record, section 1, shows no lever lifting the common mode
       above 1. mu_min stays listed in signoff/pending.
   * - T2
     - npn13G2 current sources in place of the hv mirror pass BVCEO at rest
       and while IREF ramps.
     - high
     - None to the tail: the hv mirror stays.
     - The rows vce_max, power_up_vce, tail1_headroom and tail2_headroom of
       signoff/driver.toml.
   * - T3
     - Halving the output emitters does not raise eps on the first cut.
     - high
     - The sizing tries output arrays of differing current density as
       recorded attempts, and an uncaught fault stays listed.
     - The attempts of sizing step 1 in the driver sizing record, and the
       emitter_area_halved entry of signoff/driver.toml.
   * - T4
     - The kit's HBT area mismatch does not shrink with Nx, so the driver's
       pairs spread 19.4 % and 19.8 %.
     - medium
     - The sizing holds the spread by its closed form, and the driver-size
       sets follow sizing.toml.
     - The rows hbt_output_spread and hbt_stage1_spread of
       signoff/primitives.toml, both listed as missed in signoff/pending.
   * - T5
     - No extracted figure holds an HBT's track resistance.
     - medium
     - The driver is extracted with "c", and Kemlay's own path-resistance
       check holds each HBT's paths against its ballast.
     - kemlay.paths and tests/test_paths.py, run by ``make build`` on every
       hbt_array set and on both pairs of the driver (Kemlay manual,
       section 7, and driver datasheet, section 1.3), with the row
       tool:npn_wire_resistance in signoff/pending.
   * - T6
     - 113 of the tail's 216 sg13_hv_nmos are dummy units in a ring, and
       each costs transient time whether it conducts or not.
     - medium
     - bias_mirror ends every run of a row with one dummy finger that shares
       its diffusion, in place of the ring. The driver's tail has 128
       devices, 24 of them dummy fingers and one an empty place.
     - The rows mirror_ratio_error and mirror_ratio_error_tail of
       signoff/primitives.toml, tests/test_bias_mirror.py
       (test_tail_holds_a_dummy_finger_at_each_run_end_in_place_of_a_ring),
       and the tail's cost table in the library manual, section 2.4.
   * - T7
     - The tone bench reads eps before the driver settles.
     - low
     - The slow component is the tail mirror's reference node, about 90 ns.
       Each tone transient holds that node at its operating point through
       its first cycles and releases it before the DFT's window.
     - benches/cases/tone_settling.py (``make cases``), which gives the
       bench's bias against settled runs at tt and hot_low_r in the driver
       datasheet, section 7, and tests/test_tone.py
       (test_lead_in_settles_a_kicked_node).
   * - T8
     - Spread, the smallest output count and gain cannot all hold together.
     - high
     - The output count is free above its 0.7 ikf bound, and the sizing
       checks feasibility by the closed forms before step 1.
     - The feasibility table of the driver sizing record, section 2, and
       the spread rows in signoff/pending.
   * - T9
     - The CI budget does not fit a busy machine.
     - high
     - The total is capped at 58 CPU minutes, built from counted runs.
     - The step times that .ci/run prints, and the counted lines of
       benches/timing/budget.py (driver datasheet, section 8). A run on a
       clean clone of commit ae12517 held to two cores took 57.7 CPU
       minutes and 34 minutes of wall time, the driver extracted from its
       layout.
   * - T10
     - A series rppd in the tail costs headroom that is not there.
     - medium
     - The lever is an rppd in series with a cap_cmim as a shunt damper.
     - The lever table of the driver sizing record, section 1.
   * - T11
     - The tone confirmation barely gates the sizing.
     - medium
     - The tone runs only where the stage-2 law passes, and the sampled
       rows and qam only for the last candidates.
     - The CPU minutes of each step in the driver sizing record, and
       tests/test_sizing.py (test_law_against_the_tone_bench_at_hot_low_r).
   * - T12
     - The two fault attempts run at one current density.
     - low
     - The attempts differ in current a unit of Nx.
     - The attempts of sizing step 1 in the driver sizing record.

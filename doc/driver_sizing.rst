=============
Driver sizing
=============

This record follows the sizing of the two-stage HBT driver from its first
cut (Kemlay architecture, section 3.2) at schematic level, first the
common-mode levers tried on the first cut, then the closed forms, the four
steps of the sizing script and the output arrays it tried. The lever
variants of section 1 are the first cut's sizing with one section changed,
written to a netlist by designs/driver/schematic.py and simulated by
``signoff sim`` with the driver's own benches, at one corner a run and
without mismatch samples.

1. Common-mode levers
=====================

The first cut's stage-1 tail mirror of sg13_hv_nmos units puts its drain
capacitance on the stage-1 common emitter node, and the common-mode
Edwards-Sinsky factor falls below 1 at every corner (Design review of the
Kemlay plan, third round, T1). Kemlay architecture, section 3.1, names three
levers against it. They are a capacitor from that node to VSS, the same
capacitor under an rppd damper, and shorter hv units whose finger widths
scale with the length, so that W/L and the current a unit stay. The
reference is the first cut with no network.

The next table gives each lever's least common-mode factor at tt and at
fast_cold, its least differential factor, transducer gain and noise figure
at tt, and for the shorter units and the reference the stage-1 tail
headroom at slow_hot. The figures come from ``python
benches/cases/common_mode_levers.py build/cases/common_mode_levers`` at
commit 3c1120c.

.. list-table::
   :header-rows: 1
   :widths: 28 12 12 12 12 12 12

   * - Lever
     - mu_cm, tt
     - mu_cm, fast_cold
     - mu_diff, tt
     - Gain, tt (dB)
     - NF, tt (dB)
     - Headroom, slow_hot (V)
   * - none (reference)
     - -2.71
     - -3.09
     - 1.30
     - 24.70
     - 2.96
     - 0.605
   * - capacitor 2 pF
     - -2.72
     - -3.08
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - capacitor 4 pF
     - -2.71
     - -3.07
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - capacitor 8 pF
     - -2.69
     - -3.05
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - capacitor 16 pF
     - -2.65
     - -3.00
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - 8 pF under 10 ohm
     - -2.67
     - -3.03
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - 8 pF under 20 ohm
     - -2.63
     - -3.00
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - 8 pF under 40 ohm
     - -2.52
     - -2.90
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - 4 pF under 20 ohm
     - -2.70
     - -3.06
     - 1.30
     - 24.70
     - 2.96
     - not run
   * - hv units 20/0.5 um, outputs 40/0.5 um
     - -2.67
     - -3.05
     - 1.30
     - 24.56
     - 2.98
     - 0.587
   * - hv units 28/0.7 um, outputs 56/0.7 um
     - -2.70
     - -3.10
     - 1.30
     - 24.62
     - 2.97
     - 0.606

No lever lifts the common-mode factor above 1, at either corner. The best,
8 pF under 40 ohm, raises it by 0.18 at tt and stays at -2.52. The capacitor
and the damper see only the common mode, and they leave the differential
factor, the gain and the noise figure as they were. The 0.5 um units cost
0.14 dB of gain, 0.02 dB of noise figure and 17 mV of headroom at slow_hot.
The differential factor at fast_cold is 1.24 in every variant.

2. Before step 1
================

The closed forms of Kemlay architecture, sections 2.3 and 3.2, tell first
whether the spread rows, the gain floor and the tail headroom can hold
together on the first cut at the two hot corners (Design review of the
Kemlay plan, third round, T8). The next table gives each stage's current a
side, the voltage that its ballast drops now, the voltage that the 15 %
spread row needs, the degeneration that gives it, the gain that this costs
and the drop it adds under the tail. The spread law is calibrated on the
output pair set of the primitives sign-off at 3d724af, which measured
19.36 % where the law gives a sigma of 4.186 %.

.. include:: figures/sizing_feasibility.rst

Both stages together lose 5.40 dB against the first cut's least gain of
22.05 dB at hot_low_r, which leaves it 4.35 dB under the 21 dB guard. The
spread rows and the gain floor therefore cannot hold together, and the
sizing measures the spread of every array by its closed form without
holding it. The rows hbt_output_spread and hbt_stage1_spread stay listed in
signoff/pending with their best figures. The three attempts are this table
and the steps 1 and 2 below, whose trials met the spread law in the counts
that section 3 gives.

The stage-2 law of section 3.2 gave 2.274 % on the first cut at hot_low_r,
where the tone bench gave 2.289 %. The tone transient runs only where
the law is under 1.6 % plus that difference, and a test holds the law to
the bench at that point (tests/test_sizing.py). The peak base-collector
voltage of the output devices is screened the same way, by their rest
voltage plus the collector's swing at the record's peak and the base's
swing, the collector's over the stage gain. On the step-1 trials of a first
run that law stood within 10 mV of the tone bench, or above it. Both laws
hold stage 2 alone, so they read low where stage 1 compresses as well. On
the sized driver the eps law gave 1.385 % at hot_low_r against the bench's
1.560 %. Where the bench reads above the law, the screen lets trials
through to the tone run that the bench then refuses, which costs CPU time
and no design.

3. Steps
========

designs/driver/size.py runs the four steps of Kemlay architecture, section
3.3, with Optuna's TPE sampler, seed 20261222, five worker processes that
share one journal file, and each trial's five corners in one worker, one
ngspice process at a time on one thread. Every step evaluates the whole
driver netlist, with the real tail mirror, where the plan puts an ideal
driver and ideal tails in step 1. Step 1 holds in their place a gain floor
2 dB under the row and the output rows (current rating, current window,
device voltages, stage-2 tail headroom, eps and vbc at the peak), with the
level shift and the input bias drop among its parameters, since they set
the output stage's base level. The later steps hold every guarded row.
mu_min is measured from step 3 on and not held, because no lever of
section 1 lifts it. The guard bands are gain 1 dB, eps 0.4 %, current 1 mA
inside the window and output noise 1 nV/rtHz, with 4.5 dB of noise figure,
and vbc at the peak keeps 40 mV for mismatch at tt and slow_hot and 10 mV
elsewhere.

The run was ``python3 designs/driver/size.py --cores 5 --out build/sizing --write
build/sizing/sizing.toml``. It stopped after step 1 on an error of the
script itself, an array refused by its ballast's geometry in the attempts of
section 4 that it did not catch, and went on after the mend with the same
command and ``--resume``, which keeps the journal and runs only the trials
missing. Three runs before it were stopped by hand after changes to the
rows held and to the step-1 ranges, and their trials are not counted here.
Its record is designs/driver/sizing_record.json, and the tables of this
section are written from it by ``make doc``.

The next table gives each step's best trial and its figures, worst over the
five corners.

.. include:: figures/sizing_steps.rst

The best values of each step's free parameters are given in the next
table. Step 4 moves all of them within 20 % of the best of steps 1 to 3.

.. include:: figures/sizing_parameters.rst

Step 1 met every row it holds in one trial of 96. No trial of steps 2 to
4 met every guarded row, so no candidate ran the sampled rows and qam in
the script, and it wrote the trial of least summed violation of step 4,
trial 24. That trial meets every guarded row but the peak base-collector
voltage at slow_hot, 0.274 V against the 0.26 V that keeps 40 mV for
mismatch. designs/driver/sizing.toml is that file unchanged.

The sign-off of that file, ``signoff run signoff/driver.toml`` at commit
549ceec, meets every row of the specification and of the project on the
schematic at the five corners and on the samples, but two. The next table
gives the binding figures against the first cut's, from the run at 3d724af.

=================================  ==========  ===========  ====================
Row                                First cut   Sized        Worst at
=================================  ==========  ===========  ====================
eps at the five corners            2.289 %     1.560 %      hot_low_r
eps on the samples at tt           1.727 %     1.099 %      tt sample 9
least gain at the five corners     22.05 dB    22.23 dB     slow_hot
output noise                       16.98 nV    17.19 nV     cold_high_r
noise figure                       3.35 dB     3.72 dB      slow_hot
supply current on the samples      19.36 mA    23.32 mA     tt sample 8
EVM                                0.660 %     0.444 %      hot_low_r
vbc at the peak, corners           0.324 V     0.274 V      slow_hot
vbc at the peak, samples           0.359 V     0.382 V      slow_hot sample 9
stage-2 tail headroom              0.504 V     0.384 V      slow_hot sample 8
mu_min                             -3.09       -2.61        fast_cold
=================================  ==========  ===========  ====================

vbc at the peak misses on 12 of its 20 samples. Mismatch moved it up to
108 mV over the corner's own figure, where the sizing had kept 40 mV for it
after the first cut's 35 mV, and the row stays listed in signoff/pending.
mu_min stays listed for the reason of section 1. Every part now meets its
current rating, where the first cut's output array ran at 107 %.

4. Output arrays and the emitter-area fault
===========================================

Step 1's best output stage was tried with output arrays of 4, 8 and 12
units of Nx a side on its current, load and degeneration, and each with
its halved copy, by the tone bench at tt and hot_low_r without samples
(third round, T12). The next table gives the figures, or the message of the
cell that refused to draw the array. The last row is step 1's own array.

.. include:: figures/sizing_attempts.rst

Halving Nx lowers eps in every array that could be drawn. Step 1's own
array of six Nx=4 devices a side gives 1.590 % at hot_low_r, and its halved
copy of six Nx=2 devices 1.529 %. At 9.7 mA a side its devices run at about
0.4 mA a unit of Nx, and 0.8 mA halved, both far under the 2.2 mA to 2.8 mA
of the fT plateau, so the halved copy never reaches the knee (Kemlay
architecture, section 1.3). Arrays of 4 and 8 units a side could not be
drawn at step 1's degeneration of 6.95 ohm, because their ballast of a
device, 13.9 ohm and 27.8 ohm, needs an rppd wider than the Nx=2 pitch, or
shorter than the kit's least length. The sized design keeps its array, the
entry emitter_area_halved of signoff/driver.toml stays, and its miss is
listed in signoff/pending with these figures. The design was not changed to
catch it.

5. Random sampling
==================

The same budget ran once with Optuna's random sampler and the same seed,
side by side on three worker processes (``python3 designs/driver/size.py --cores 3 --sampler random --out
build/sizing_random``). The next table
gives, for each step, the number of trials each sampler took to reach its
first trial meeting every guarded row of the step, and the best output
noise it found.

.. include:: figures/sizing_random.rst

Random sampling met no step's rows in any of its 264 trials, where TPE
met step 1's at its 34th trial. Neither sampler met the guarded rows of
steps 2 to 4. The random run spent 104.9 CPU minutes against TPE's 135.1,
since fewer of its trials passed the screens that let the tone transient
run. Its record is designs/driver/sizing_random_record.json.

=============
Driver sizing
=============

This record follows the sizing of the two-stage HBT driver from its first
cut (Kemlay architecture, section 3.2) at schematic level. Each variant is
the committed sizing with one section changed, written to a netlist by
designs/driver/schematic.py and simulated by ``signoff sim`` with the
driver's own benches, at one corner a run and without mismatch samples.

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

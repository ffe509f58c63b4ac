======
Kemlay
======

Kemlay is a library of parameterised IHP SG13G2 cells for transmit chains.
Every cell is drawn with klayout.db around the kit's SG13_dev PCells, and its
subcircuit is written from the same parameters as its layout. A cell carries a
guard ring unless asked not to, and every guard ring ties to the one net VSS.
The figures below come from ``signoff run signoff/primitives.toml`` on the
extracted netlists, at the five locked corners with ten fixed-seed mismatch
samples at each, as run in CI on the commit that carries this page.

1. hbt_array
============

1.1 Design
----------

npn13G2 devices stand in one row, with the PCells' own substrate rings shared
between neighbours and contacted along the row's lower edge. Each emitter runs
on Metal2 to its own rppd ballast resistor below the row, and the ballast
resistors meet on the emitter track. Collectors rise on Metal2 to tracks above
the row and bases fall to tracks below it, all tracks on Metal3. A pair is
drawn interleaved in the order ABBA, so that both sides share one centroid.

The ports are given in the next table.

=========  ==========  ===========================================
Port       Metal       Use
=========  ==========  ===========================================
C (CA CB)  Metal3      collectors
B (BA BB)  Metal3      bases
E (EA EB)  Metal3      common ends of the ballast resistors
VSS        Metal1      guard ring, substrate and every ring
=========  ==========  ===========================================

The parameters and their ranges are given in the next table.

==========  ============================  ==================================
Parameter   Range                         Meaning
==========  ============================  ==================================
devices     1 to 64 (even for a pair)     npn13G2 devices, a side for a pair
nx          1 to 10                       emitters of each device (Nx)
ballast_w   0.5 um up to the pitch less   width of each rppd ballast
            1.2 um, on the 5 nm grid
ballast_l   0.5 um to 1000 um             length of each rppd ballast
pattern     None or ABBA                  a single array or a pair
ring        p, pn or None                 guard ring
==========  ============================  ==================================

1.2 Current spread
------------------

The spread is the largest minus the smallest device current over their mean.
The bench forces 0.5 mA an emitter out of the emitter track, about 0.22 of the
model's knee current, and holds each collector at its base, so that the Early
effect adds nothing. The kit draws an area factor of 10 % standard deviation
for each npn13G2 instance, so the spread comes from the ballast's drop against
the thermal voltage. The sign-off guarantees a spread of at most 15 %. The worst
figure of each parameter set is listed in the next table.

================  =======  ====  ========  =======  ===================
Set               Devices  nx    Ballast   Worst    Where
================  =======  ====  ========  =======  ===================
hbt_array_pair    4 + 4    2     2 x 1 um  10.87 %  hot_low_r sample 8
hbt_array_large   8        4     4 x 1 um  10.56 %  hot_low_r sample 4
hbt_array_pn      2        2     2 x 1 um  8.35 %   hot_low_r sample 3
hbt_array_bare    2        3     2 x 1 um  6.57 %   hot_low_r sample 3
================  =======  ====  ========  =======  ===================

The limit of 15 % leaves 4 points above the worst set. The worst corner is
hot_low_r, where the low sheet resistance shrinks the ballast drop. A design
that needs a tighter spread raises ballast_l. hbt_array_min has one device and
no spread.

2. bias_mirror
==============

2.1 Design
----------

sg13_lv_nmos unit fingers of one w and l stand in one row, one PCell each,
with dummy fingers at both ends whose gates, drains and sources tie to VSS.
The reference and output fingers are ordered so that each device's centroid
falls on the row's middle, exactly where at most one finger count is odd.
Sources run down to a Metal1 VSS bus that meets the guard ring. Gates join on
a Metal1 bus above the row, which a Metal2 link ties to the reference track.
Drains rise on Metal2 to their Metal3 tracks.

The ports are given in the next table.

===========  ==========  ==================================
Port         Metal       Use
===========  ==========  ==================================
REF          Metal3      reference input, diode-connected
OUT1..OUTk   Metal3      mirror outputs
VSS          Metal1      sources, guard ring and substrate
===========  ==========  ==================================

The parameters and their ranges are given in the next table.

=========  =====================  ============================================
Parameter  Range                  Meaning
=========  =====================  ============================================
ratios     like 1:4 or 1:10:40    fingers of the reference and of each output
w          0.5 um to 50 um        finger width, on the 5 nm grid
l          0.13 um to 20 um       finger length, 1 um by default
dummies    0 to 4                 dummy fingers at each end
ring       p, pn or None          guard ring
=========  =====================  ============================================

With ring None the cell has no substrate tie of its own. It then fails the
kit's rule LU.b and leaves the bodies untied, so it serves only inside a cell
that brings its own ties, and no sign-off set uses it.

2.2 Ratio error
---------------

The ratio error of an output is its current against the reference current
times its finger ratio. The bench feeds 100 uA into REF, the driver's IREF,
and holds every output at the reference's own voltage, so that the figure is
the matching error without the output conductance. The sign-off guarantees at
most 5 % at every output. The worst figure of each parameter set is listed in
the next table.

===================  =======  ========  ======  =====================
Set                  Ratios   Finger    Worst   Where
===================  =======  ========  ======  =====================
bias_mirror_1_4      1:4      4 x 1 um  1.89 %  cold_high_r sample 5
bias_mirror_1_10_40  1:10:40  4 x 1 um  2.95 %  cold_high_r sample 9
bias_mirror_pn       2:8      2 x 2 um  0.79 %  cold_high_r sample 9
===================  =======  ========  ======  =====================

The limit of 5 % leaves 2 points above the worst set, whose single reference
finger carries the whole threshold mismatch of the reference side. The tail
currents of the driver may move by this much, which its 15 mA to 25 mA current
window absorbs.

3. Guard rings
==============

A p ring is a closed band of p+ Activ, 0.5 um wide, contacted along its length
and covered with Metal1. A pn ring adds an n-well ring 1 um outside it with its
own n+ taps, and one Metal1 band covers both rings. The rings lie 1 um outside
the cell's content. Because the plan ties every ring and the substrate to VSS,
the n-well ring sits at the substrate's potential and collects carriers only
through its built-in junction.

4. Faults
=========

The fault guard_ring_removed draws the bias mirror without its ring. The kit's
DRC must then fail LU.b, as the sign-off run shows on every mirror set.

======
Kemlay
======

Kemlay is a library of parameterised IHP SG13G2 cells for transmit chains.
Every cell is drawn with klayout.db around the kit's SG13_dev PCells, and its
subcircuit is written from the same parameters as its layout. Each cell
carries a guard ring unless asked not to, and every ring ties to the one net
VSS. The sign-off parameter sets are listed in designs/primitives/cells.toml
and drawn by ``make build``.

The figure tables of this manual are written by ``make doc`` from the runs of
``signoff run signoff/primitives.toml``, on the extracted netlists at the five
locked corners. Rows with mismatch run ten fixed-seed samples at each corner.
The pictures are drawn from the built GDS by doc/pictures.py.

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

.. image:: pictures/hbt_array_pair.png

The picture shows hbt_array_pair, four devices a side with two emitters each.

1.2 Ports and parameters
------------------------

The ports are given in the next table.

=========  ==========  ===========================================
Port       Metal       Use
=========  ==========  ===========================================
C (CA CB)  Metal3      collectors
B (BA BB)  Metal3      bases
E (EA EB)  Metal3      common ends of the ballast resistors
VSS        Metal1      guard ring, substrate ties of the devices
=========  ==========  ===========================================

The parameters and their ranges are given in the next table.

==========  ============================  ==================================
Parameter   Range                         Meaning
==========  ============================  ==================================
devices     1 to 64, even for a pair      npn13G2 devices, a side for a pair
nx          1 to 10                       emitters of each device (Nx)
ballast_w   0.5 um up to the pitch less   width of each rppd ballast
            1.2 um, on the 5 nm grid
ballast_l   0.5 um to 1000 um             length of each rppd ballast
pattern     None or ABBA                  a single array or a pair
ring        p, pn or None                 guard ring
==========  ============================  ==================================

1.3 Current spread
------------------

The spread is the largest minus the smallest device current over their mean.
The bench forces 0.5 mA an emitter out of the emitter track, about 0.22 of the
model's knee current, and holds each collector at its base so that the Early
effect adds nothing. The kit draws an area factor of 10 % standard deviation
for each npn13G2 instance, so the spread is set by the ballast's drop against
the thermal voltage. The sign-off guarantees a spread of at most 15 %, which
the worst set meets with 4 points to spare. The worst corner is hot_low_r,
where the low sheet resistance shrinks the ballast drop, and a design that
needs a tighter spread raises ballast_l. The worst figure of each set is given
in the next table. hbt_array_min has one device and no spread.

.. include:: figures/hbt_current_spread.rst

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

.. image:: pictures/bias_mirror_1_4.png

The picture shows bias_mirror_1_4 with one dummy at each end.

2.2 Ports and parameters
------------------------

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

2.3 Ratio error
---------------

The ratio error of an output is its current against the reference current
times its finger ratio. The bench feeds 100 uA into REF, the driver's IREF,
and holds every output at the reference's own voltage, so that the figure is
the matching error without the output conductance. The sign-off guarantees at
most 5 % at every output. The worst set, bias_mirror_1_10_40, has a single
reference finger that carries the whole threshold mismatch of the reference
side. The driver's tail currents may move by this much, which its 15 mA to
25 mA current window absorbs. The worst figure of each set is given in the
next table.

.. include:: figures/mirror_ratio_error.rst

3. resistor_array
=================

3.1 Design
----------

Straight rppd segments of one w and l, each with the PCell's own l, stand in
one row between dummy segments whose heads tie to VSS. A resistor is a number
of chains in parallel, each of a number of segments in series, so its value is
series over parallel times one segment. Several matched resistors are
interleaved in common-centroid order. Every segment head rises on Metal2 to a
Metal3 lane, where the port tracks run outermost and each series link has a
short lane of its own, so that no link crosses another on one metal.

.. image:: pictures/resistor_array_pair.png

The picture shows resistor_array_pair, two resistors of two chains of two
segments each.

3.2 Ports and parameters
------------------------

The ports are given in the next table.

==================  ==========  ======================================
Port                Metal       Use
==================  ==========  ======================================
A B (A1 B1 ...)     Metal3      ends of each resistor
VSS                 Metal1      dummies, guard ring and substrate
==================  ==========  ======================================

The parameters and their ranges are given in the next table.

==========  =======================  =========================================
Parameter   Range                    Meaning
==========  =======================  =========================================
w           0.5 um to 100 um         segment width, on the 5 nm grid
l           0.5 um to 1000 um        segment length, on the 5 nm grid
series      1 to 64                  segments in series in each chain
parallel    1 to 64                  chains in parallel in each resistor
resistors   1 to 8                   matched resistors in the row
dummies     0 to 4                   dummy segments at each end
ring        p, pn or None            guard ring
==========  =======================  =========================================

3.3 Value and matching
----------------------

The bench forces 0.04 vdd across each resistor and reads its current. The
nominal value is the corner's sheet resistance times the drawn squares plus
two heads, each the kit's head resistance over w, with the kit's temperature
coefficients at the corner temperature. The sign-off guarantees every
resistor within 3 % of that value. The remainder comes mostly from the kit's
width offset, which weighs most on the narrowest segment, so the smallest set
is the worst. Metal resistance is not extracted for these cells, so values of
a few ohms carry their wiring on top. The worst figure of each set is given in
the next table.

.. include:: figures/resistor_value.rst

Matching compares each resistor of a matched array with the first. The
sign-off guarantees at most 2 %, as the next table shows.

.. include:: figures/resistor_matching.rst

4. capacitor_array
==================

4.1 Design
----------

cap_cmim units of one w and l, each at most 5625 um2 by rule MIM.g, stand in
columns. The bottom plates of a column abut on Metal5 and its top plates are
joined by one TopMetal1 strip. A single capacitor takes its top plates up to a
TopMetal1 bus and its bottom plates down to a Metal5 bus, so that no strip
crosses the other plate's bus. A pair interleaves its columns in
common-centroid order and takes the first capacitor's buses above the array
and the second's below it.

.. image:: pictures/capacitor_array_pair.png

The picture shows capacitor_array_pair, two capacitors of two columns each.

4.2 Ports and parameters
------------------------

The ports are given in the next table.

=============  ==========  ================================
Port           Metal       Use
=============  ==========  ================================
T (T1 T2)      TopMetal1   top plates
B (B1 B2)      Metal5      bottom plates
VSS            Metal1      guard ring and substrate
=============  ==========  ================================

The parameters and their ranges are given in the next table.

===========  ===============================  ================================
Parameter    Range                            Meaning
===========  ===============================  ================================
w, l         5 um to 150 um, w l <= 5625 um2  unit size, on the 5 nm grid
rows         1 to 16                          units in each column
columns      1 to 16                          columns of each capacitor
capacitors   1 or 2                           one capacitor or a matched pair
ring         p, pn or None                    guard ring
===========  ===============================  ================================

4.3 Value and matching
----------------------

The bench drives each top plate with 1 V of ac at 10 MHz and senses the
current out of its bottom plate, so that capacitance to VSS is not counted.
The nominal value is the corner's capacitance per area times the unit area
plus the kit's perimeter capacitance, with its temperature coefficients. The
sign-off guarantees every capacitor within 4 % of that value. The extracted
plate and bus wiring adds a nearly fixed amount, so the smallest set is the
worst. The worst figure of each set is given in the next table.

.. include:: figures/capacitor_value.rst

Matching compares the second capacitor of a pair with the first. The kit's
mismatch falls with the square root of the area, and the sign-off guarantees
at most 0.2 %, as the next table shows.

.. include:: figures/capacitor_matching.rst

5. Guard rings and ties
=======================

A p ring is a closed band of p+ Activ, 0.5 um wide, contacted along its length
and covered with Metal1. A pn ring adds an n-well ring 1 um outside it with its
own n+ taps, and one Metal1 band covers both rings. The rings lie 1 um outside
the cell's content. Because the plan ties every ring and the substrate to VSS,
the n-well ring sits at the substrate's potential and collects carriers only
through its built-in junction.

With ring None a cell draws no ring but an open p+ tie strip along its lower
edge, labelled VSS. An hbt_array uses the contacted lower side of its devices'
own rings for this. Such a cell is tied but not guarded.

6. Faults
=========

The fault guard_ring_removed draws the bias mirror with neither its ring nor
a tie strip. The kit's DRC must then fail rule LU.b, and the sign-off run
catches it on every mirror set.

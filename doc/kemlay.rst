======
Kemlay
======

Kemlay is a library of parameterised IHP SG13G2 cells for transmit chains.
Every cell is drawn with klayout.db around the kit's SG13_dev PCells, and its
subcircuit is written from the same parameters as its layout. Each cell
carries a guard ring unless asked not to, and every p ring ties to the one net
VSS. Each cell ends at a prBoundary that holds all its shapes, with the origin
at its lower left, and each port lies on a stated side of that boundary. The
sign-off parameter sets are listed in designs/primitives/cells.toml and drawn
by ``make build``.

A primitive that carries bias current takes it as the parameter current and
draws its tracks, straps and via groups for it. ``make build`` checks the
current density of every cell it draws and refuses one that falls short
(section 6). It also checks the resistance of every hbt_array's emitter and
collector paths against the devices' ballast (section 7). No layout is
written, a cell's or a block's, that breaks a wide-metal space rule of the
kit (section 9).

A block is built from finished cells with Cell.place, which copies a cell's
tree into the block's layout at a point and a rotation of 0, 90, 180 or 270
degrees, and moves its ports and rated conductors with it, so that the
current check runs on the whole block. The driver's layout script builds the
driver this way (driver datasheet, section 1.3).

The figure tables of this manual are written by ``make doc`` from the runs of
``signoff run signoff/primitives.toml``, on the extracted netlists at the five
locked corners. hbt_array and bias_mirror are extracted with wire resistance
(parasitics "rc"), the resistor and capacitor arrays with capacitance only.
Rows with mismatch run ten fixed-seed samples at each corner. The pictures are
drawn from the built GDS by doc/pictures.py.

1. hbt_array
============

1.1 Design
----------

npn13G2 devices stand in one row, with the PCells' own substrate rings shared
between neighbours and contacted along the row's lower edge. A dummy npn13G2
with every terminal on VSS stands at each end of the row and is in the
netlist as drawn. Each emitter runs on Metal2 to its own rppd ballast
resistor below the row. Collectors rise on Metal2 to their tracks above the
row. Below the ballasts lie the emitter tracks and, lowest, the base tracks,
whose straps drop between the ballasts. Every track is tapped at the middle
of the row, where its pin lies, so that wire resistance adds about the same
degeneration to the devices of both halves.

A pair is drawn interleaved so that both sides share one centroid and each
side holds one end of the row: blocks of ABBABAAB, and a last BAAB for two
devices left over. With two devices a side the only such order is ABBA, which
gives side A both ends.

.. image:: pictures/hbt_array_pair.png

The picture shows hbt_array_pair, four devices a side with two emitters each.

1.2 Ports and parameters
------------------------

The ports are given in the next table.

=========  ==============  ======  ============================================
Port       Metal           Side    Use
=========  ==============  ======  ============================================
C (CA CB)  Metal3, Metal4  top     collectors, tapped at the middle
B (BA BB)  Metal3          bottom  bases, tapped at the middle
E (EA EB)  Metal3, Metal4  bottom  common ends of the ballasts, at the middle
VSS        Metal1          bottom  guard ring, substrate ties, dummies
NW         Metal1          bottom  n-well ring of a pn ring
=========  ==============  ======  ============================================

A track that needs more than 2 um of Metal3, for its current or, on an
emitter track, for its resistance (section 1.5), is drawn on Metal3 and
Metal4 together, joined by Via3 along its length. The parameters and their
ranges are given in the next table.

==========  ============================  ======================================
Parameter   Range                         Meaning
==========  ============================  ======================================
devices     1 to 64, even for a pair      npn13G2 devices, a side for a pair
nx          1 to 10                       emitters of each device (Nx)
ballast_w   0.5 um up to the pitch less   width of each rppd ballast
            1.2 um, on the 5 nm grid
ballast_l   0.5 um to 1000 um             length of each rppd ballast
pattern     None or ABBA                  a single array or an interleaved pair
ring        p, pn or None                 guard ring
current     0 A to 128.0 mA, 0.5 mA by    collector current, a side for a pair
            default (section 1.3)
==========  ============================  ======================================

Inside these ranges the array also refuses a row too long for its ballast,
as section 1.5 describes.

1.3 Current rating
------------------

The collector current of a device is current over devices. It may not pass
the process specification's NPN13G2_ICMAX of 3.5 mA an emitter (SG13G2
Process Specification, section 3.1), and the array refuses more. Below that
figure, two parts of the array set the current a device can take at 125 C.
Base conductors are rated for the collector current over 50, a sixth of the
least beta of 300 in section 3.1, to cover high injection, so the emitter
conductors carry the collector current times 1 + 1/50. The kit's rppd head
holds one contact bar, rated as the square contacts its length holds,
(ballast_w - 0.14 um + 0.18 um) / 0.34 um of them rounded down, at 0.1749 mA
each. A device thus takes at most 0.1714 mA of collector current for each
contact of its ballast head, about 0.50 mA for each um of a wide ballast.
The PCell's own collector contacts carry about 0.87 mA an emitter.

No track is drawn wider than 28 um, 2 um under the slit rule Slt.c. Each half
of a track carries the devices on its side of the tap, and a device on the
tap counts in both halves. A half of the emitter track, 28 um of Metal3 and
Metal4, carries 65.3 mA of emitter current. A side whose devices split evenly
between the halves, as every pair and every even count does, takes at most
128.0 mA. With an odd count n the middle device sits on the tap, so the side
takes at most 128.0 mA times n / (n + 1), which is 124.6 mA at 37 devices.
The array refuses more.

1.4 Current spread
------------------

The spread is the largest minus the smallest device current over their mean.
The bench forces the set's rated current out of each emitter track and holds
each collector at its base, so that the Early effect adds nothing. The kit's
mismatch model draws an area factor of 10 % standard deviation for each
npn13G2 instance whatever its Nx, so the spread is set by the ballast's drop
against the thermal voltage. The sign-off guarantees a spread of at most 15 %
for the sets of row hbt_current_spread. Its worst corner is hot_low_r, where
the low sheet resistance shrinks the ballast drop, and a design that needs a
tighter spread raises the ballast's resistance. The worst figure of each set
is given in the next table. hbt_array_min has one device and no spread.

.. include:: figures/hbt_current_spread.rst

The driver's pairs carry their rows of their own. hbt_array_stage1 and
hbt_array_output are the first and the output stage, drawn from the
driver's sizing file as the driver's schematic draws them, so that they
follow the sizing. Their ballast drops hold the kit's area mismatch less
well than the other sets, and both rows are missed, as the next tables
show. The ballast is the driver's degeneration, and the closed forms of the
driver sizing record, section 2, show that the ballast these rows need
costs more gain than the driver has, so both misses stand in
signoff/pending.

.. include:: figures/hbt_output_spread.rst

.. include:: figures/hbt_stage1_spread.rst

1.5 Emitter paths
-----------------

The emitter path of each device is sized for the limits of section 7.3 as
well as for its current, in closed form from the kit figures of section 7.2
and the ballast R. Its three groups of cuts, the Via1 at either head of the
ballast and the Via2 onto the emitter track, each hold at least as many cuts
as one cut's resistance over 0.5 % of R, rounded up, so that each group
takes at most a tenth of the largest path's limit. The pads of the upper
heads grow toward the row, and the ballasts move down where such a pad needs
more than the room that the row's tie leaves it. That room is 1.5 um, or
1.46 um for a pad wider than 1 um, which keeps the space of rule M1.e from
the tie's 0.5 um of Metal1 (section 9). The emitter track is at
least as wide as Metal3's sheet resistance times its run from the tap to the
farthest device over 1 % of R, half the spread limit. Where that passes the
width of Metal3 alone (section 1.2), the track is drawn on Metal3 and Metal4
and sized for their sheets in parallel, half the figure.

In a pair the emitter track of side B lies below that of side A, so the
Metal2 straps of side B cross side A's track and the space beside it, which
adds to side B's paths alone. The run and that crossing together are held to
1.5 % of R, three quarters of the spread limit, which gives a quadratic in
the track's width. The array refuses a set whose emitter track would be
wider than the widest drawn without slits (section 1.3), or that no width
keeps within that share. A single array thus needs at least 0.157 ohm of
ballast for each um from the tap to its farthest device. The figures of the
sign-off sets are given in section 7.4.

2. bias_mirror
==============

2.1 Design
----------

A unit is an even number of sg13_lv_nmos or sg13_hv_nmos fingers, sources
at both ends. The units stand in a two-dimensional array whose places are
mirrored through its centre, so that every net's centroid falls on the
centre in both axes, exactly where at most one unit count is odd. The units
of a row stand in runs. A run is one PCell whose units share their diffusion,
with one dummy finger at each end whose gate, source and drain sit on VSS,
so that every unit's outer fingers see a gate beside them. A p+ tie stands
before, between and after the runs. A run holds one finger width and is at
most 39.4 um wide, twice the reach of rule LU.b from its ties, and the runs
are laid out symmetrically about the array's centre as well. An empty place
of the array is a dummy unit inside its run.

Sources run down to a Metal1 and Metal2 bus under each row of units. The row
buses join a VSS bus on the left, stacked from Metal1 to TopMetal1, which is
the VSS port. Drains rise to Metal3 tracks above each row, which run right to
Metal4 side tracks, the REF and OUT ports. Gates join on a poly bar over each
stretch of units and on a Metal1 gate bus along each row, which a gate track
and a Metal4 spine tie to REF at one point only, so that no drop of the
reference current lies between two gates. Dummy gates end in poly heads
below their run, contacted to the row bus. The units are named M<net>_<n>
and the dummies MDUMMY_<n> in the netlist, counted along the rows from the
lower left.

.. image:: pictures/bias_mirror_1_4.png

The picture shows bias_mirror_1_4, whose five units fill three rows of
three places, the empty places being dummy units.

2.2 Ports and parameters
------------------------

The ports are given in the next table.

===========  =====================  ======  ==================================
Port         Metal                  Side    Use
===========  =====================  ======  ==================================
REF          Metal4                 right   reference input, diode-connected
OUT1..OUTk   Metal4                 right   mirror outputs
VSS          Metal1 to TopMetal1    left    sources, dummies, ring, substrate
NW           Metal1                 bottom  n-well ring of a pn ring
===========  =====================  ======  ==================================

The parameters and their ranges are given in the next table.

=========  ===============================  ===================================
Parameter  Range                            Meaning
=========  ===============================  ===================================
ratios     like 1:4 or 1:40:160, at most    units of the reference and of each
           400 units                        output
device     sg13_lv_nmos or sg13_hv_nmos     the MOS of every unit
w          0.5 um to 200 um, on the grid    finger width
l          the kit's least (0.13 um lv,     finger length, 1 um by default
           0.45 um hv) to 9.395 um
fingers    2 to 20, even                    fingers of each unit
output_w   w to 200 um                      finger width of the output units
ring       p, pn or None                    guard ring
current    0 A up, 100 uA by default, as    reference current
           the strips and buses carry
=========  ===============================  ===================================

A run of one unit and its two dummy fingers may be at most 39.4 um wide, so
l = 9.395 um holds only with two fingers, and more fingers need a shorter l.
With output_w above w an output unit carries current times output_w over w,
and each output's ratio must divide into whole units.

2.3 Ratio error
---------------

The ratio error of an output is its current against the reference current
times its ratio. The bench feeds the set's rated current into REF and holds
every output at the reference's own voltage, so that the figure is the
matching error without the output conductance. The sign-off guarantees at
most 5 % at every output for the sets of row mirror_ratio_error. The driver's
tail currents may move by this much, which its 15 mA to 25 mA current window
absorbs. Mismatch falls with the square root of a unit's gate area, so a
mirror of much smaller units than these runs a larger error. The worst figure
of each set is given in the next table.

.. include:: figures/mirror_ratio_error.rst

2.4 The driver's tail mirror
----------------------------

bias_mirror_tail is the driver's tail mirror, drawn from the driver's sizing
file as the driver's schematic draws it, so that it follows the sizing. The
datasheet Two-stage HBT driver, section 1.1, gives its units. Its row is
given in the next table.

.. include:: figures/mirror_ratio_error_tail.rst

The tail's output units have fingers twice the reference's width, and their
counts are in reference units. The kit's sg13_hv_nmos model gives a wide
finger less current per um than a narrow one at the same bias. An 80 um
finger carries 4.5 % less than a 40 um one, and two 160 um fingers 7.7 %
less than four times two 40 um fingers, at tt and 27 C
(benches/cases/hv_finger_width.sp, run by ``make cases``). The ratio row
holds each output against its count of reference units, so that loss
stands in its figure, and the row is missed (signoff/pending).

The cost of the tail in the driver's transients is given in the next table.
``make timing`` extracts the output pair and the tail with wire resistance as
the sign-off does and runs one 48-cycle 2.4 GHz transient at 32 points a
cycle, at tt, with one ngspice thread. The first row comes from that command
on the set's earlier tail, 1:40:160 in units of two 40 um fingers, drawn in
runs with dummy fingers. The second comes from the same
command on the tail drawn with a ring of dummy units at commit 09a9d95, and
the third from one run of the same deck on the tail as first drawn, with
output_w = 160 um. Each CPU time is a single run, and the machines ran
other work beside it in differing amounts.

==============================  =============  ==========  ===================
Tail                            MOS devices    Resistors   CPU time
==============================  =============  ==========  ===================
bias_mirror_tail                444            3578        79.1 s
with a ring of dummy units      602            8499        252 s
the same with output_w = 160    190            2736        28.6 s
==============================  =============  ==========  ===================

The extractor counts each finger as a device, so the 201 units of two
fingers give 402 of the 444, and the dummy fingers of the runs the rest.
All three stand far above the plan's estimate of a tenth of a second a
carrier cycle, 4.8 s for such a transient. The MOS count and the extracted
network grow together between the rows, and no run here separates their
shares.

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
short lane of its own, so that no link crosses another on one metal. Each
head carries a pad of Metal1 and Metal2 with the Via1 that its chain's
current needs, grown away from the body where the head alone holds too few.
Each lane is as wide as its current needs, a port lane for the whole resistor
and a link lane for one chain, and wide enough for the Via2 of each stub.

.. image:: pictures/resistor_array_pair.png

The picture shows resistor_array_pair, two resistors of two chains of two
segments each.

3.2 Ports and parameters
------------------------

The ports are given in the next table.

==================  ==========  ======  ======================================
Port                Metal       Side    Use
==================  ==========  ======  ======================================
A (A1 ...)          Metal3      top     first end of each resistor
B (B1 ...)          Metal3      bottom  second end of each resistor
VSS                 Metal1      bottom  dummies, guard ring and substrate
NW                  Metal1      bottom  n-well ring of a pn ring
==================  ==========  ======  ======================================

An odd number of segments in series ends at the bottom lanes and an even one
at the top, so B lies at the top for an even series count. The parameters and
their ranges are given in the next table.

==========  =========================  =========================================
Parameter   Range                      Meaning
==========  =========================  =========================================
w           0.5 um to 100 um           segment width, on the 5 nm grid
l           0.5 um to 1000 um          segment length, on the 5 nm grid
series      1 to 64                    segments in series in each chain
parallel    1 to 64                    chains in parallel in each resistor
resistors   1 to 8                     matched resistors in the row
dummies     0 to 4                     dummy segments at each end
ring        p, pn or None              guard ring
current     0 A to 32.6 mA, 0.1 mA by  current through each resistor
            default
==========  =========================  =========================================

A row holds at most 400 segments, dummies included, so resistors times series
times parallel plus twice the dummies may not pass 400, and the array refuses
more. The kit's contact bar at each segment head limits a chain at 125 C to its
square contacts, (w - 0.14 um + 0.18 um) / 0.34 um of them rounded down, at
0.1749 mA each. That is about 0.51 mA for each um of w, below the rppd body's
own 0.70 mA/um, so a large current needs chains in parallel. The head pads
and lanes hold the Via1 and Via2 for it at every w. resistor_array_heads
carries 5.59 mA on sixteen chains of 0.655 um, whose heads hold two contacts
but one Via1 across. A lane is at most 28 um wide, 2 um under the
slit rule Slt.c, which bounds a resistor's current at 32.6 mA, and lanes
wider than 10 um keep the 0.6 um space of rule Mn.f. A stub from a head wider
than 28 um to its lane keeps to 28 um. resistor_array_load, the driver's
100 ohm stage-2 load at 8 mA, is five chains of one 4 um segment.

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
and the second's below it. A capacitor passes no bias current, and its ports
are rated for none.

.. image:: pictures/capacitor_array_pair.png

The picture shows capacitor_array_pair, two capacitors of two columns each.

4.2 Ports and parameters
------------------------

The ports are given in the next table.

=============  ==========  =======================  =========================
Port           Metal       Side                     Use
=============  ==========  =======================  =========================
T (T1 T2)      TopMetal1   top (T2 of a pair:       top plates
                           bottom)
B (B1 B2)      Metal5      bottom (B1 of a pair:    bottom plates
                           top)
VSS            Metal1      bottom                   guard ring and substrate
NW             Metal1      bottom                   n-well ring of a pn ring
=============  ==========  =======================  =========================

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

The total MIM of a cell, w l times rows, columns and capacitors, may be at
most 174,800 um2, what the kit's recommended rule MIM.gR allows a whole chip,
and the array refuses more with a message that names the rule. It reads that
figure from the rule values of the kit's DRC deck. The deck sums the MIM of
every cell in one run, and the sign-off checks all its sets in one run.
capacitor_array_bound, a pair of 30 units of 75 um by 72 um, takes nearly all
the room that the other sets leave under the rule, and a test holds the sum of
the sets under it. A design whose capacitors exceed that area in one run
checks its largest arrays in runs of their own.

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
and covered with Metal1, and it ties to VSS. A pn ring adds an n-well ring
1 um outside it with its own n+ taps and its own Metal1 band, which is the
port NW. A block ties NW to its highest supply, so that the n-well collects
carriers through a reverse-biased junction. The rings lie 1 um outside the
cell's content.

With ring None a cell draws no ring but an open p+ tie strip along its lower
edge, labelled VSS. An hbt_array uses the contacted lower side of its devices'
own rings for this. Such a cell is tied but not guarded.

6. Current rating
=================

6.1 Limits
----------

The kit's current figures hold for 11 years at 105 C. The metal and via
figures are read from its technology LEF, and the SG13G2 Process
Specification gives the same in section 2.15, "Maximum Current Densities",
with the contact's, and the rppd's in section 2.8. The driver runs at 125 C at
two corners, so every figure is derated to 125 C by Black's law at equal
lifetime, J2 = J1 exp(Ea (1/T2 - 1/T1) / (n k)), with Black's current exponent
n = 2 and Ea = 0.7 eV for grain-boundary diffusion in aluminium (J. R.
Black, "Electromigration - a brief survey and some recent results", IEEE
Transactions on Electron Devices, 1969). The factor is 0.583. The figures are
given in the next table.

=====================  ===============  ===============
Layer                  At 105 C         At 125 C
=====================  ===============  ===============
Metal1                 1 mA/um          0.583 mA/um
Metal2 to Metal5       2 mA/um          1.166 mA/um
TopMetal1              15 mA/um         8.75 mA/um
Via1 to Via4           0.4 mA a cut     0.233 mA a cut
Cont                   0.3 mA a cut     0.1749 mA a cut
rppd                   1.2 mA/um        0.70 mA/um
=====================  ===============  ===============

The specification's fixed figures for the narrowest lines (0.36 mA below
0.36 um of Metal1, 0.6 mA below 0.3 um of Metal2 to Metal5) are higher than
width times density there, so width times density alone is used. A contact
bar counts as the square contacts its length holds at the kit's pitch.

6.2 Check
---------

Each primitive records, for every port track, strap, via group and rppd body
it draws, the box it occupies and the current it carries. The check, run by
``make build`` on every cell, measures the drawn layout inside each box: the
least metal width across the current's direction, summed over stacked
metals, or the cuts wholly inside the box. It refuses a cell in which any
conductor carries more than its rated current, a conductor with no current
or a garbled layer, and a port with no rating. The build writes each cell's
worst conductor to build/primitives/current.txt, and the next table gives it
for every set. Several sets sit at their rating by design, because their
current is the largest their ballast heads carry or their tracks are drawn
just wide enough.

.. include:: figures/current_rating.rst

6.3 Geometry for a value
------------------------

A block that gives its resistors and capacitors as values takes their
geometry from kemlay.values. A resistance becomes rppd segments whose sheet
resistance times squares plus two heads, at the typical corner and 27 C,
gives the value on the 5 nm grid. The candidates run from the fewest
segments, so that the body and not the heads sets the value, to the
narrowest width, with segments of 1 um to 40 um. An emitter ballast is one
rppd of 0.5 um to 10 um. A capacitance becomes the fewest square cap_cmim
units that MIM.g allows, of one side that gives the value with their
perimeter. The driver takes the first candidate whose drawn cell meets its
current rating (the driver datasheet, section 1.2).

6.4 Draw time
-------------

Every cut field of a via group, tap or ring is placed as one array of one
cut, which the kit's DRC and the sign-off's extraction flatten, and the check
counts an array's cuts by its places inside a box. ``make draw-timing`` draws
every sign-off set and the largest sets of the ranges above, which
benches/timing/draw_sets.toml lists, and prints the CPU seconds of the draw,
the current check and the GDS write of each. The next table gives the largest
sets and the slowest sign-off set from one run of that command at commit
65195f7, on a machine shared with other jobs. Every other sign-off set took
0.16 s or less.

===========================  ==========  =======  =======  =======
Set                          Shapes      Draw     Check    Write
===========================  ==========  =======  =======  =======
hbt_array_64                    816,821  0.05 s   0.07 s   0.00 s
hbt_array_pair_64             2,426,668  0.10 s   0.13 s   0.00 s
hbt_array_pair_60             1,294,070  0.13 s   0.12 s   0.00 s
bias_mirror_riser_2             353,843  0.26 s   0.03 s   0.00 s
bias_mirror_400                  56,647  0.11 s   0.01 s   0.00 s
bias_mirror_400_lv            6,880,336  1.68 s   0.07 s   0.02 s
bias_mirror_400_hv            7,012,035  1.33 s   0.09 s   0.02 s
resistor_array_400_series     3,639,529  0.15 s   0.19 s   0.00 s
resistor_array_392_parallel   3,497,909  0.13 s   0.16 s   0.00 s
capacitor_array_square          116,725  0.05 s   0.00 s   0.00 s
capacitor_array_long            123,325  0.05 s   0.00 s   0.00 s
===========================  ==========  =======  =======  =======

The two mirrors of 400 units of twenty 200 um fingers take the longest. The
kit's own PCell code spends 0.98 s of the lv mirror's draw and 0.68 s of the
hv mirror's on the contacts of their runs, two PCells of up to 62 fingers,
measured apart. bias_mirror draws the Via1 of a run's strips as one array and
rates the busiest strip of each net and finger width for all of them, since
the strips of a finger width are drawn alike.

7. Path resistance
==================

7.1 Check
---------

Magic, which extracts the sign-off's netlists, gives the wires that reach an
npn13G2 no resistance, so no extracted figure holds the tracks of an
hbt_array. Kemlay computes them from the drawn layout instead. Each hbt_array
records two paths for each device. The emitter path runs from the npn13G2's
emitter pin on Metal2 to the upper head of its ballast, and on from the lower
head through the strap and the emitter track to the pin of its port. The rppd
between the heads is the ballast and is not counted, and the contacts under
the heads belong to the head resistance of the kit's rppd model. The
collector path runs from the collector pin on Metal1 to the pin of its port.
Each pin and head counts as one potential, as the device's model takes it,
and each path is taken alone, with no current in the others.

The check flattens the cell and follows the net of each terminal through
Metal1 to TopMetal1 and their cuts. It divides each metal of a net into cells
on a grid through every edge of its shapes, 0.2 um wide at an edge and
growing to 1 um away from one. Neighbouring cells are joined by the sheet
resistance, each drawn cut joins the cells under and over its centre, and
the network is solved between the path's two ends. A straight strap between
two terminals comes out exact. With the cells set to a uniform 0.05 um at
commit d537636, the figures of hbt_array_min, _pair, _output and _stage1
moved by at most 0.6 %.

7.2 Kit figures
---------------

The sheet and cut resistances are read from the kit's interconnect
technology file of the typical corner. The SG13G2 Process Specification gives
the same targets in section 2.13, "Resistances, Line Width Deltas, Temperature
Coefficients", and in section 2.14, "Contact & Via Resistances", measured at
27 C (section 1.2, "Process Control"). The ballast is the rppd's value at the
typical corner and 27 C (section 6.3), and no temperature coefficient is
applied. The figures are given in the next table.

=====================  ====================
Layer                  Resistance
=====================  ====================
Metal1                 0.110 ohm a square
Metal2 to Metal5       0.088 ohm a square
TopMetal1              0.018 ohm a square
Via1 to Via4           9 ohm a cut
TopVia1                2.2 ohm a cut
=====================  ====================

A cut whose area differs from the file's counts in inverse proportion to its
area. A layer figure that the file lacks, or a line of it that cannot be
read, fails the check and the build.

7.3 Limits
----------

The largest emitter path of an array may be at most 5 % of its devices'
ballast, and the largest less the least at most 2 % of it. The collector
paths are reported without a limit. ``make build`` checks every hbt_array set,
writes the figures of each to build/primitives/paths.txt, and fails with
every breach listed when a set passes a limit. An array that signoff/pending
lists under paths:ARRAY is printed as a listed miss instead, and a listed
array that meets its limits fails the build, so that its row leaves the list.
A layout that places arrays checks them with kemlay.paths.placed, which moves
an array's records by its instance's transformation and ends each path where
its net leaves for the next cell. The driver's layout script does so for both
pairs in ``make build``, and the driver datasheet, section 1.3, gives their
figures.

7.4 Figures
-----------

The figures of the sign-off sets from ``make build`` at commit ab8ae10 are
given in ohm in the next table, with each share of the ballast in brackets.

===================  ========  ================  ===============  ==========  ==========
Set                  Ballast   Largest emitter   Emitter spread   Largest     Collector
                                                                  collector   spread
===================  ========  ================  ===============  ==========  ==========
hbt_array_min         400.0    6.098 (1.52 %)    0 (0.00 %)       4.668       0
hbt_array_pair        165.0    3.210 (1.95 %)    1.250 (0.76 %)   2.756       1.217
hbt_array_large        82.5    1.447 (1.75 %)    0.466 (0.57 %)   1.123       0.451
hbt_array_pn          165.0    2.181 (1.32 %)    0 (0.00 %)       1.851       0
hbt_array_bare        165.0    2.233 (1.35 %)    0 (0.00 %)       1.425       0
hbt_array_offgrid_1  3466.9    16.111 (0.46 %)   1.541 (0.04 %)   3.238       1.646
hbt_array_offgrid_2   646.5    6.192 (0.96 %)    0.568 (0.09 %)   1.703       0.547
hbt_array_offgrid_3  1127.1    12.782 (1.13 %)   5.773 (0.51 %)   5.675       5.238
hbt_array_offgrid_4  1674.1    18.919 (1.13 %)   4.782 (0.29 %)   5.983       4.615
hbt_array_offgrid_5  1146.4    7.984 (0.70 %)    2.349 (0.20 %)   3.261       2.300
hbt_array_output       45.7    1.104 (2.41 %)    0.542 (1.19 %)   1.985       1.229
hbt_array_stage1      169.7    4.344 (2.56 %)    1.718 (1.01 %)   6.410       5.268
===================  ========  ================  ===============  ==========  ==========

Every set meets the limits. At commit d537636, before the sizing of section
1.5, three sets went past them. In hbt_array_min three single cuts, a Via1
at each ballast head and a Via2 onto the track, made up 27 ohm of a 27.505
ohm path. In the driver's two pairs the emitter track, sized for its current
alone, set a spread of 2.71 % in hbt_array_output and 3.24 % in
hbt_array_stage1. The sizing leaves the sets' widths alone and adds to their
heights, most in hbt_array_output, from 25.75 um to 34.84 um, whose emitter
tracks grow to 6.01 um of Metal3 and Metal4. hbt_array_stage1 grows from
21.09 um to 23.45 um, with emitter tracks of 1.62 um of Metal3 and Metal4
in place of 0.92 um of Metal3. Timed around the check at commit d537636 on a
machine shared with other jobs, it took 0.9 s of CPU for the twelve sets,
and 15 s and 51 s for hbt_array_64 and hbt_array_pair_64 of section 6.4.

8. Faults
=========

The fault guard_ring_removed draws the bias mirror with neither its ring, nor
its tie strip, nor the ties between its runs. The kit's DRC must then fail
rule LU.b, and the sign-off run catches it on every mirror set.

9. Wide-metal spaces
====================

The kit's rules M1.e, M1.f, Mn.e and Mn.f hold a wider space beside a wide
line over a long run. Their values are given in the next table, from the
kit's DRC deck, where Mn stands for Metal2 to Metal5.

=====  ======  =================  ===============  ===========
Rule   Metal   Line wider than    Run longer than  Least space
=====  ======  =================  ===============  ===========
M1.e   Metal1  0.3 um             1.0 um           0.22 um
M1.f   Metal1  10 um              10 um            0.6 um
Mn.e   Mn      0.39 um            1.0 um           0.24 um
Mn.f   Mn      10 um              10 um            0.6 um
=====  ======  =================  ===============  ===========

The deck checks each rule as a separation between the metal and its own wide
part. KLayout shields such a pair by the wide line's own edge, so a space
between two lines that are both wide is not reported, and the sign-off's
DRC passes it. kemlay.spacing checks the same separation with the shielding
off, and Cell.write_gds refuses a layout that breaks a rule, with the count,
the least space and the places of each breach. Every set of ``make build``
passes it, and so does the driver.

One set that ``make random SEED=1`` draws inside the ranges of section 2.2
breaks rule M1.f. It is a bias_mirror of sg13_hv_nmos with w of 11.335 um, l
of 4.79 um and four fingers, which leaves 0.22 um of Metal1 beside wide
lines in 14 places. tests/test_spacing.py holds it as a listed
miss, and the random run reports the set as refused.

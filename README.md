# Kemlay

Kemlay draws the recurring pieces of IHP SG13G2 transmit chains as
parameterised cells. Each cell is placed with klayout.db around the kit's own
SG13_dev PCells, comes with its own SPICE subcircuit written from the same
parameters, and passes the kit's DRC and LVS on its own. The library is to
prove itself on a two-stage inductorless differential class-A HBT driver for a
64-QAM transmit path.

## 1. Primitives

The primitives and their ports are listed below.

| Primitive       | Devices                                                   | Ports                                          |
|-----------------|-----------------------------------------------------------|------------------------------------------------|
| hbt_array       | npn13G2 in a row, each emitter through its own rppd       | C B E VSS, or CA BA EA CB BB EB VSS as a pair  |
| bias_mirror     | sg13_lv_nmos or sg13_hv_nmos units in a common centroid   | REF OUT1 ... OUTk VSS                          |
| resistor_array  | straight rppd segments, dummies at both ends              | A B VSS, or A1 B1 A2 B2 ... VSS when matched   |
| capacitor_array | cap_cmim units in columns                                 | T B VSS, or T1 B1 T2 B2 VSS as a pair          |

A cell drawn with a pn guard ring has one more port, NW, for its n-well ring.
Each primitive that carries bias current takes that current as a parameter,
and `make build` refuses a cell whose tracks and vias fall short of it, an
hbt_array whose emitter paths take too large a share of its ballast, and any
layout that breaks one of the kit's wide-metal space rules. The library
manual, doc/kemlay.rst, gives their parameters and figures, and
doc/design_review.rst follows the findings of the plan's reviews.

## 2. Driver

The two-stage HBT driver is built from these primitives alone. Its netlist,
netlists/driver/driver.spice, is written by designs/driver/schematic.py from
the sizes in designs/driver/sizing.toml, and its benches are the ngspice
decks of benches/driver. The compression and EVM benches are commands of
kemlay.tone, which write their decks from the templates there and take the
64-QAM record of kemlay.qam. designs/driver/layout.py places and routes the
same cells into build/driver/driver.gds from the same sizes, and the driver
is signed off on the netlist extracted from that layout. Its datasheet is
doc/driver.rst.

## 3. Flow

The driver's sizes stand in designs/driver/sizing.toml, and
designs/driver/schematic.py turns them into primitive parameters and writes
the driver's schematic netlist, while designs/primitives/cells.toml lists the
primitives' sign-off sets. A set whose key driver names a part of the driver,
such as driver_tail, takes the parameters that schematic.py chooses for that
part, so that it follows the sizing. `make build` draws every set's layout and
netlist into build/, and `make netlists` copies the netlists into netlists/,
where the sign-off holds them equal to the built ones. The benches are the
ngspice decks of benches/ and the commands of kemlay.bench, kemlay.measure and
kemlay.tone, which print the figures. The sign-off runs them on the extracted
primitives and on the extracted driver at the locked corners and judges each
figure against its row, and `make doc` writes the figure tables of the manual
and the datasheet from those runs.

## 4. Commands

`make` installs what is missing into a virtual environment, draws every
signed-off layout and netlist into build/, runs the tests and both sign-offs,
and prints their verdict lines. `make build` draws the layouts and writes the
netlists only, and `make doc` writes the figure tables of both documents from
the last sign-off runs and the tone benches' settings from kemlay.tone. `make
test` runs the tests. One cell is drawn
with

    kemlay cell hbt_array devices=4 nx=2 pattern=ABBA name=stage1 -o build/cells

which writes stage1.gds and stage1.spice, after the current-density check.
One bench of the driver runs at one corner with

    make sim BENCH=tone CORNER=tt

which runs `signoff sim signoff/driver.toml tone --corner tt` with the virtual
environment first on PATH, since the benches' commands run python3 and need
its packages. CONFIG=signoff/primitives.toml names a primitive bench instead,
and SAMPLES=0 leaves the mismatch samples out. The command fails when the
bench misses a row.

Several studies run outside CI. `make cases` runs the review cases of
benches/cases, `make timing` times one transient of the extracted output pair
on the extracted tail mirror and one of the whole extracted driver, and `make random SEED=1` draws parameter sets
inside the manual's ranges and judges them by DRC and LVS.
`make draw-timing` prints the CPU seconds that every sign-off set and the
largest sets of the manual's ranges take to draw, check and write.

`make sizing` sizes the driver stage by stage over the five corners with
Optuna, once with its TPE sampler and once with random sampling on the same
trial budget, and copies both records into designs/driver. It writes its
result to build/sizing/sizing.toml, which replaces designs/driver/sizing.toml
only by hand. CORES and RANDOM_CORES set the worker processes of each run.
The driver sizing record in doc/ gives its steps and figures.

## 5. Sign-off

The project needs the sign-off command `signoff`, which is installed on the
machine and not part of this repository. `signoff run signoff/primitives.toml`
judges the primitives and `signoff run signoff/driver.toml` the driver. Only a
run whose last line reads SIGNOFF PASS is signed off. Every figure not yet met
and every part of the plan not built yet stands in signoff/pending, which CI
prints.

The kit's DRC deck, which the sign-off runs, does not report a space
between two wide lines under rules M1.e, M1.f, Mn.e and Mn.f. The library's
own check of those four rules stands in, and Kemlay writes no layout that
breaks them (library manual, section 9).

The kit is found through PDK_ROOT, which must name the folder that holds
ihp-sg13g2.

## 6. Documents

The project's files cite the documents below by title and section.

| Title | Kind | Cited for |
|-------|------|-----------|
| SG13G2 Process Specification | the kit's process specification | device ratings and current densities |
| Two-stage 30 GHz power amplifier for LMDS to IEEE 802.16c | M.Sc. thesis, the first reference | the stage-by-stage procedure of its chapter "Design procedure for a two-stage power amplifier", and the 64-QAM channel |
| A computationally efficient approach for the design of RF power amplifiers (Paganelli, Santarelli, Zucchelli, Costantini, Vannini, Filicori) | conference paper, the second reference | the complex gain-compression index, section "Power amplifier design" |
| Electromigration - a brief survey and some recent results (J. R. Black, IEEE Transactions on Electron Devices, 1969) | journal paper | the derating of current figures to 125 C |
| Kemlay architecture | the project's plan | the specification, the library, the driver and the budgets |
| Design review of the Kemlay plan | the plan's reviews, in three rounds | the findings that doc/design_review.rst follows |

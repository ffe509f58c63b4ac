.. Written by: python3 benches/timing/budget.py -o doc/figures/driver_budget.rst, from the runs of signoff/driver.toml and benches/timing/budget.toml

=========  ====  ================  ===========
Bench      Runs  Mean CPU s a run  CPU minutes
=========  ====  ================  ===========
dc         55    1.3               1.2
power_up   5     24.0              2.0
ac         15    2.5               0.6
noise      5     4.2               0.4
stability  5     3.0               0.3
tone       25    101.5             42.3
tone_0dbm  5     224.0             18.7
qam        5     844.9             70.4
=========  ====  ================  ===========

=========  ===  ========  =========  =========  ===========  =========  ===============
Bench      tt   slow_hot  fast_cold  hot_low_r  cold_high_r  tt sample  slow_hot sample
=========  ===  ========  =========  =========  ===========  =========  ===============
tone       36   44        576        185        548          33         82
tone_0dbm  29   51        418        204        419          -          -
qam        111  143       1695       609        1667         -          -
=========  ===  ========  =========  =========  ===========  =========  ===============

====================  ===  ====  ===========
Fault                 Row  Runs  CPU minutes
====================  ===  ====  ===========
emitter_area_halved   eps  10    7.0
mirror_ratio_doubled  idd  10    1.6
====================  ===  ====  ===========

================================  ===========  ======  ======
Line                              CPU minutes  Budget  Within
================================  ===========  ======  ======
DRC, LVS and extraction           1.5          6.0     yes
benches on the extracted netlist  135.7        18.0    no
faults, each on a copy            8.5          11.0    yes
driver sign-off, the three lines  145.8        35.0    no
================================  ===========  ======  ======

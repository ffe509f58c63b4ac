.. Written by: python3 benches/timing/budget.py -o doc/figures/driver_budget.rst, from the runs of signoff/driver.toml and benches/timing/budget.toml

=========  ====  ================  ===========
Bench      Runs  Mean CPU s a run  CPU minutes
=========  ====  ================  ===========
dc         55    1.3               1.2
power_up   5     24.0              2.0
ac         15    2.5               0.6
noise      5     4.2               0.4
stability  5     3.0               0.3
tone       25    32.9              13.7
tone_0dbm  5     28.1              2.3
qam        5     92.0              7.7
=========  ====  ================  ===========

=========  ==  ========  =========  =========  ===========  =========  ===============
Bench      tt  slow_hot  fast_cold  hot_low_r  cold_high_r  tt sample  slow_hot sample
=========  ==  ========  =========  =========  ===========  =========  ===============
tone       30  32        29         29         28           33         35
tone_0dbm  24  35        23         35         24           -          -
qam        84  91        104        92         89           -          -
=========  ==  ========  =========  =========  ===========  =========  ===============

====================  ===  ====  ===========
Fault                 Row  Runs  CPU minutes
====================  ===  ====  ===========
emitter_area_halved   eps  10    5.9
mirror_ratio_doubled  idd  10    1.6
====================  ===  ====  ===========

================================  ===========  ======  ======
Line                              CPU minutes  Budget  Within
================================  ===========  ======  ======
DRC, LVS and extraction           1.5          6.0     yes
benches on the extracted netlist  28.1         18.0    no
faults, each on a copy            7.4          11.0    yes
driver sign-off, the three lines  37.1         35.0    no
================================  ===========  ======  ======

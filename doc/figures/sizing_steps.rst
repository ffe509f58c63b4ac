.. Written by: python3 doc/sizing_tables.py from designs/driver/sizing_record.json and designs/driver/sizing_random_record.json

====================================  =======  =======  ======  ======
Figure                                Step 1   Step 2   Step 3  Step 4
====================================  =======  =======  ======  ======
free parameters                       7        8        5       18
trials                                96       96       24      48
trials meeting every guarded row      1        0        0       0
best trial                            33       56       0       24
CPU minutes                           31.5     56.4     21.0    26.1
least gain, dB                        23.99    22.42    22.60   22.23
largest output noise, nV/rtHz         20.65    18.31    18.65   17.19
largest NF, dB                        3.32     4.03     4.00    3.72
least current, mA                     23.18    22.26    22.67   23.05
largest current, mA                   23.62    22.69    23.03   23.42
eps by the law at hot_low_r, %        1.546    1.548    1.486   1.385
largest eps, %                        1.590    1.603    1.555   1.560
largest vbc at the peak, V            0.256    0.299    0.309   0.274
least stage-1 tail headroom, V        0.474    0.642    0.640   0.615
least stage-2 tail headroom, V        0.372    0.362    0.344   0.398
least mu                              not run  not run  -2.06   -2.61
largest spread by the closed form, %  19.4     18.9     18.9    17.7
====================================  =======  =======  ======  ======

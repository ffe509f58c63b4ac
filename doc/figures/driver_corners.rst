.. Written by: python3 -m kemlay.datasheet build/signoff/driver/spec

======================================================  ===========  ===========  ===========  ===========  ===========  ========
Figure                                                  tt           slow_hot     fast_cold    hot_low_r    cold_high_r  Unit
======================================================  ===========  ===========  ===========  ===========  ===========  ========
Transducer gain at f0                                   22.53        20.06        24.46        20.25        24.14        dB
Frequency 3 dB under the gain at f0                     3.655        3.58         3.758        3.671        3.646        GHz
Supply current                                          23.14        23.05        23.42        23.31        23.1         mA
Output noise at f0                                      12.83        11.68        13.63        11.78        13.36        nV/rtHz
Noise figure at f0, source at the corner temperature    3.454        3.871        3.143        3.751        3.287        dB
Least mu, differential                                  1.015        1.016        1.014        1.018        1.011        -
Least mu, common mode                                   -2.321       -2.093       -2.66        -2.334       -2.203       -
Largest Vce at rest                                     0.8291       0.7583       0.8781       0.7614       0.874        V
Largest forward Vbc at rest                             0.159        0.1388       0.1565       0.1233       0.1768       V
Stage-1 tail above saturation                           0.8046       0.6153       0.9675       0.7602       0.8349       V
Stage-2 tail above saturation                           0.5841       0.3982       0.7616       0.5595       0.6077       V
Largest Vce carrying current, power-up                  0.8291       0.7583       0.8781       0.7614       0.874        V
Largest sg13_hv_nmos voltage, power-up                  2.617        2.616        2.618        2.618        2.616        V
Compression index at -5 dBm                             1.157        1.509        1.008        1.753        0.8315       %
Gain change at -5 dBm                                   -0.1011      -0.1316      -0.08796     -0.1534      -0.07252     dB
Phase change at -5 dBm                                  -0.0009553   -0.07173     0.01953      -0.06008     0.008364     deg
Small-signal gain, transient                            22.51        20.04        24.44        20.24        24.12        dB
Largest forward Vbc at the record's peak                0.2746       0.2757       0.2658       0.2729       0.2718       V
Largest Vce at the record's peak                        1.058        0.9868       1.107        0.9852       1.108        V
Compression index at 0 dBm                              4.298        5.673        3.854        6.661        3.13         %
EVM at -8 dBm average                                   0.334        0.4309       0.2947       0.4997       0.2439       %
AM/AM at the record's peak                              -0.2466      -0.3186      -0.2185      -0.3698      -0.1798      dB
AM/PM at the record's peak                              -0.01161     -0.1962      0.04278      -0.169       0.01416      deg
======================================================  ===========  ===========  ===========  ===========  ===========  ========

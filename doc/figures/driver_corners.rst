.. Written by: python3 -m kemlay.datasheet build/signoff/driver/spec

==========================================  ===========  ===========  ===========  ===========  ===========  ========
Figure                                      tt           slow_hot     fast_cold    hot_low_r    cold_high_r  Unit
==========================================  ===========  ===========  ===========  ===========  ===========  ========
Transducer gain at f0                       24.7         22.79        26.15        22.05        26.76        dB
-3 dB bandwidth                             6.487        5.808        7.356        6.42         6.59         GHz
Supply current                              19.73        19.64        20.03        19.87        19.74        mA
Output noise at f0                          15.58        15.07        15.67        13.75        16.98        nV/rtHz
Noise figure at f0                          2.965        3.354        2.659        3.29         2.754        dB
Least mu, differential                      1.304        1.369        1.24         1.244        1.364        -
Least mu, common mode                       -2.707       -2.403       -3.086       -2.942       -2.492       -
Largest Vce at rest                         0.856        0.7894       0.8991       0.7981       0.8904       V
Largest forward Vbc at rest                 0.04514      0.01914      0.05882      0.01114      0.05831      V
Stage-1 tail above saturation               0.8113       0.6046       0.9774       0.7454       0.8518       V
Stage-2 tail above saturation               0.6839       0.5081       0.8536       0.6403       0.7267       V
Largest Vce carrying current, power-up      0.8561       0.7898       0.8991       0.7988       0.8904       V
Largest sg13_hv_nmos voltage, power-up      2.617        2.616        2.618        2.618        2.616        V
Compression index at -5 dBm                 1.635        1.93         1.506        2.289        1.243        %
Gain change at -5 dBm                       -0.1431      -0.1682      -0.1316      -0.2007      -0.1086      dB
Phase change at -5 dBm                      0.02832      -0.1232      0.04385      -0.09284     0.03203      deg
Small-signal gain, transient                24.7         22.78        26.15        22.05        26.76        dB
Largest forward Vbc at the record's peak    0.3141       0.3244       0.3009       0.3164       0.3092       V
Largest Vce at the record's peak            1.083        1.018        1.126        1.02         1.124        V
Compression index at 0 dBm                  6.943        7.834        6.616        9.613        5.292        %
EVM at -8 dBm average                       0.4749       0.5568       0.4412       0.6599       0.3639       %
AM/AM at the record's peak                  -0.361       -0.4138      -0.338       -0.4938      -0.2778      dB
AM/PM at the record's peak                  0.07669      -0.2693      0.1209       -0.2011      0.08696      deg
==========================================  ===========  ===========  ===========  ===========  ===========  ========

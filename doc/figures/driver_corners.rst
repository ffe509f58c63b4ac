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
Compression index at -5 dBm                 1.602        1.892        1.48         2.238        1.224        %
Gain change at -5 dBm                       -0.1402      -0.1648      -0.1294      -0.1961      -0.1068      dB
Phase change at -5 dBm                      0.02676      -0.1254      0.04292      -0.09512     0.03088      deg
Small-signal gain, transient                24.7         22.78        26.15        22.05        26.76        dB
Largest forward Vbc at the record's peak    0.3133       0.3248       0.3009       0.317        0.3086       V
Largest Vce at the record's peak            1.083        1.019        1.126        1.02         1.123        V
Compression index at 0 dBm                  6.75         7.622        6.456        9.302        5.179        %
EVM at -8 dBm average                       0.465        0.5456       0.4334       0.6447       0.358        %
AM/AM at the record's peak                  -0.353       -0.4048      -0.3316      -0.4817      -0.273       dB
AM/PM at the record's peak                  0.07243      -0.2757      0.1177       -0.208       0.084        deg
==========================================  ===========  ===========  ===========  ===========  ===========  ========

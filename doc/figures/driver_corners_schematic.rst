.. Written by: python3 -m kemlay.datasheet build/signoff/driver/spec, from the schematic run at 549ceec

======================================================  ===========  ===========  ===========  ===========  ===========  ========
Figure                                                  tt           slow_hot     fast_cold    hot_low_r    cold_high_r  Unit
======================================================  ===========  ===========  ===========  ===========  ===========  ========
Transducer gain at f0                                   24.68        22.23        26.52        22.23        26.45        dB
Frequency 3 dB under the gain at f0                     4.051        3.889        4.282        4.053        4.067        GHz
Supply current                                          23.14        23.05        23.42        23.31        23.1         mA
Output noise at f0                                      16.18        14.73        17.03        14.52        17.19        nV/rtHz
Noise figure at f0, source at the corner temperature    3.322        3.723        3.02         3.596        3.17         dB
Least mu, differential                                  1.415        1.461        1.36         1.41         1.332        -
Least mu, common mode                                   -2.417       -2.101       -2.609       -2.332       -2.31        -
Largest Vce at rest                                     0.8291       0.7583       0.8781       0.7614       0.874        V
Largest forward Vbc at rest                             0.159        0.1388       0.1565       0.1233       0.1768       V
Stage-1 tail above saturation                           0.8046       0.6153       0.9675       0.7602       0.8349       V
Stage-2 tail above saturation                           0.5841       0.3982       0.7616       0.5595       0.6077       V
Largest Vce carrying current, power-up                  0.8291       0.7583       0.8781       0.7614       0.874        V
Largest sg13_hv_nmos voltage, power-up                  2.617        2.616        2.618        2.618        2.616        V
Compression index at -5 dBm                             1.042        1.332        0.9355       1.56         0.7593       %
Gain change at -5 dBm                                   -0.09082     -0.1162      -0.08121     -0.1364      -0.06594     dB
Phase change at -5 dBm                                  0.03472      -0.0532      0.05483      -0.03118     0.03872      deg
Small-signal gain, transient                            24.66        22.21        26.51        22.21        26.44        dB
Largest forward Vbc at the record's peak                0.2715       0.2738       0.2644       0.2696       0.2694       V
Largest Vce at the record's peak                        1.056        0.9861       1.105        0.9831       1.106        V
Compression index at 0 dBm                              3.836        4.946        3.539        5.905        2.818        %
EVM at -8 dBm average                                   0.2975       0.3802       0.2698       0.4435       0.2192       %
AM/AM at the record's peak                              -0.2201      -0.2824      -0.2001      -0.3299      -0.1616      dB
AM/PM at the record's peak                              0.08882      -0.1554      0.1406       -0.1005      0.09898      deg
======================================================  ===========  ===========  ===========  ===========  ===========  ========

.. Written by: python3 -m kemlay.datasheet build/signoff/driver/spec

========================================  ===========  ===========  ===========  ===========  ===========  ========
Figure                                    tt           slow_hot     fast_cold    hot_low_r    cold_high_r  Unit
========================================  ===========  ===========  ===========  ===========  ===========  ========
Transducer gain at f0                     24.72        22.78        26.19        22.04        26.8         dB
-3 dB bandwidth                           6.493        5.82         7.357        6.433        6.593        GHz
Supply current                            19.84        19.59        20.24        19.81        19.95        mA
Output noise at f0                        15.62        15.06        15.73        13.73        17.05        nV/rtHz
Noise figure at f0                        2.963        3.356        2.656        3.292        2.751        dB
Least mu, differential                    1.304        1.369        1.24         1.244        1.364        -
Least mu, common mode                     -2.712       -2.414       -3.105       -2.954       -2.495       -
Largest Vce at rest                       0.8559       0.7877       0.9003       0.798        0.8898       V
Largest forward Vbc at rest               0.02034      0.02065      0.03748      0.011        0.0309       V
Stage-1 tail above saturation             0.7808       0.5786       0.9456       0.7233       0.8145       V
Stage-2 tail above saturation             0.6778       0.5105       0.8427       0.6408       0.7162       V
Largest Vce carrying current, power-up    0.8561       0.7883       0.9003       0.7988       0.8898       V
Largest sg13_hv_nmos voltage, power-up    2.616        2.615        2.616        2.617        2.615        V
========================================  ===========  ===========  ===========  ===========  ===========  ========

.. Written by: python3 -m kemlay.datasheet tone doc/figures, from the constants of kemlay.tone

==========================================  ========  =====
Setting                                     Value     Unit
==========================================  ========  =====
Carrier cycles of a tone transient          48        -
Points a carrier cycle                      32        -
Last cycles taken by the DFT                16        -
Cycles with the reference node held         24        -
Cycle by which the hold is released         32        -
Resistance of the hold                      10        ohm
Hold current at the start, at most          1e-09     A
Carrier cycles of a settled run             1440      -
Drive search, delivered power within        0.05      dB
Drive search, transients at most            5         -
Small-signal drive below the found drive    30        dB
==========================================  ========  =====

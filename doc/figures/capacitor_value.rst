.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench capacitance in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
capacitor_array_bare     1.19 %  fast_cold
capacitor_array_bound   0.137 %  fast_cold
capacitor_array_large   0.154 %  fast_cold
capacitor_array_min      2.35 %  fast_cold
capacitor_array_pair    0.735 %  fast_cold
capacitor_array_pn      0.451 %  fast_cold
=====================  ========  ======================

.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench resistance in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
resistor_array_bare      1.07 %  slow_hot
resistor_array_heads     1.62 %  slow_hot
resistor_array_large    0.584 %  slow_hot
resistor_array_links     1.07 %  slow_hot
resistor_array_load     0.291 %  slow_hot
resistor_array_min       1.63 %  slow_hot
resistor_array_pair      1.12 %  slow_hot
resistor_array_pn       0.245 %  slow_hot
resistor_array_wide     0.027 %  slow_hot
=====================  ========  ======================

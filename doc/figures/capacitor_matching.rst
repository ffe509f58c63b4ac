.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench capacitor_ratio in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
capacitor_array_pair   0.0407 %  fast_cold sample 2
=====================  ========  ======================

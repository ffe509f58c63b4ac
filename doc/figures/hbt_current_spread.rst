.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench spread in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
hbt_array_bare           6.57 %  hot_low_r sample 3
hbt_array_large          10.6 %  hot_low_r sample 4
hbt_array_pair           10.9 %  hot_low_r sample 8
hbt_array_pn             8.35 %  hot_low_r sample 3
=====================  ========  ======================

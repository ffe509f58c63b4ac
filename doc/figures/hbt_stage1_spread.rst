.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench spread_stage1 in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
hbt_array_stage1         18.6 %  hot_low_r sample 9
=====================  ========  ======================

.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench spread_output in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
hbt_array_output         19.3 %  hot_low_r sample 10
=====================  ========  ======================

.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench mirror_tail in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
bias_mirror_tail         6.29 %  cold_high_r sample 9
=====================  ========  ======================

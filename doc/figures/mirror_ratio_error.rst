.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench mirror in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
bias_mirror_1_10_40      3.54 %  cold_high_r sample 1
bias_mirror_1_4          2.83 %  cold_high_r sample 1
bias_mirror_pn            1.1 %  cold_high_r sample 3
=====================  ========  ======================

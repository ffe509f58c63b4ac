.. Written by: python3 -m kemlay.report build/signoff/primitives/spec

Worst figures of bench mirror in ``signoff run signoff/primitives.toml``.

=====================  ========  ======================
Set                    Worst     Where
=====================  ========  ======================
bias_mirror_1_10_40      2.95 %  cold_high_r sample 9
bias_mirror_1_4          1.89 %  cold_high_r sample 5
bias_mirror_pn          0.787 %  cold_high_r sample 9
=====================  ========  ======================

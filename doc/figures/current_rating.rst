.. Written by: python3 -m kemlay.report from build/primitives/current.txt

Worst conductor of each set in ``make build``, at 125 C.

=====================  ==========  =============  ==================  ======
Set                    Conductors  Worst          Current             Use
=====================  ==========  =============  ==================  ======
hbt_array_min                  23  R1             0.173 mA              99 %
hbt_array_pair                141  EA             2.04 mA              100 %
hbt_array_large               137  C              7.5 mA               100 %
hbt_array_pn                   40  E              1.02 mA              100 %
hbt_array_bare                 39  E              1.02 mA              100 %
hbt_array_offgrid_1            77  RA1            0.347 mA              99 %
hbt_array_offgrid_2            71  C              1.7 mA               100 %
hbt_array_offgrid_3           465  RA1            0.699 mA             100 %
hbt_array_offgrid_4           232  R1             0.175 mA             100 %
hbt_array_offgrid_5           209  CA             2.55 mA              100 %
hbt_array_output              209  CA             4.85 mA              100 %
hbt_array_stage1              205  EA             1.07 mA              100 %
bias_mirror_1_4                34  OUT1           0.2 mA                86 %
bias_mirror_1_10_40            48  OUT2           4 mA                 100 %
bias_mirror_pn                 35  OUT1           0.2 mA                86 %
bias_mirror_contbar_1          44  REF            0.05 mA               21 %
bias_mirror_contbar_2          97  OUT2           0.275 mA              39 %
bias_mirror_contbar_3          50  OUT1           0.15 mA               21 %
bias_mirror_riser_1            46  OUT2           0.0129 mA              6 %
bias_mirror_riser_2            75  OUT3           1.36 mA              100 %
bias_mirror_tail               54  OUT2           9.8 mA               100 %
resistor_array_min             12  R1_1           0.1 mA                57 %
resistor_array_large           82  A              0.2 mA                29 %
resistor_array_pair            81  A1             0.2 mA                29 %
resistor_array_pn              22  A              0.5 mA                71 %
resistor_array_bare            32  A              0.2 mA                43 %
resistor_array_wide            43  A1             12 mA                100 %
resistor_array_load            48  A              8 mA                 100 %
resistor_array_heads          147  A              5.59 mA              100 %
resistor_array_links           61  A              1.04 mA              100 %
capacitor_array_min             3  B              0 mA                   0 %
capacitor_array_large           3  B              0 mA                   0 %
capacitor_array_pair            5  B1             0 mA                   0 %
capacitor_array_pn              4  B              0 mA                   0 %
capacitor_array_bare            3  B              0 mA                   0 %
capacitor_array_bound           5  B1             0 mA                   0 %
=====================  ==========  =============  ==================  ======

.. Written by: python3 doc/sizing_tables.py from designs/driver/sizing_record.json and designs/driver/sizing_random_record.json

====  ===================  ==========
Step  Parameter            Best value
====  ===================  ==========
1     tail.stage2_units    190
1     stage2.load          96.44
1     stage2.degeneration  6.946
1     stage2.devices       6
1     stage2.nx            4
1     stage1.level_shift   81.87
1     bias.drop            3614
2     tail.stage1_units    42
2     stage1.load          239.3
2     stage1.degeneration  30.85
2     stage1.devices       6
2     stage1.nx            3
2     stage1.level_shift   95.1
2     bias.drop            3022
2     bias.base            1842
3     tail.l               1.4
3     coupling.input       4.05e-12
3     coupling.output      1.44e-11
3     coupling.bias        3.461e-12
3     coupling.supply      2.118e-11
4     tail.stage2_units    194
4     stage2.load          90.08
4     stage2.degeneration  7.633
4     stage2.devices       6
4     stage2.nx            4
4     stage1.level_shift   85.09
4     bias.drop            3198
4     tail.stage1_units    42
4     stage1.load          233.8
4     stage1.degeneration  28.33
4     stage1.devices       6
4     stage1.nx            4
4     bias.base            2033
4     tail.l               1.3
4     coupling.input       4.336e-12
4     coupling.output      1.472e-11
4     coupling.bias        3.242e-12
4     coupling.supply      2.284e-11
====  ===================  ==========

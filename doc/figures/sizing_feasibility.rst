.. Written by: python3 doc/sizing_tables.py from designs/driver/sizing_record.json and designs/driver/sizing_random_record.json

=========  ======  =========  ==========  =========  ==========  ============  =============
Corner     Stage   mA a side  Ballast mV  Needed mV  Needed ohm  Gain lost dB  Added drop mV
=========  ======  =========  ==========  =========  ==========  ============  =============
hot_low_r  stage1  2.60       53.8        81.1       31.2        2.24          27.3
hot_low_r  stage2  7.50       69.8        127.2      17.0        3.16          57.4
slow_hot   stage1  2.60       53.8        81.1       31.2        2.24          27.3
slow_hot   stage2  7.50       69.8        127.2      17.0        3.16          57.4
=========  ======  =========  ==========  =========  ==========  ============  =============

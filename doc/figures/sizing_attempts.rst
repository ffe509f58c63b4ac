.. Written by: python3 doc/sizing_tables.py from designs/driver/sizing_record.json and designs/driver/sizing_random_record.json

========  ===================  ============  ===============  ============  ==================
Attempt   Output array a side  eps tt %      eps hot_low_r %  halved tt %   halved hot_low_r %
========  ===================  ============  ===============  ============  ==================
units 4   2 x Nx=2             not drawable  not drawable     not drawable  not drawable
units 8   4 x Nx=2             not drawable  not drawable     not drawable  not drawable
units 12  6 x Nx=2             1.099         1.529            not drawable  not drawable
chosen    6 x Nx=4             1.136         1.590            1.099         1.529
========  ===================  ============  ===============  ============  ==================

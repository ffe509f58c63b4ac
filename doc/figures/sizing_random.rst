.. Written by: python3 doc/sizing_tables.py from designs/driver/sizing_record.json and designs/driver/sizing_random_record.json

====  ======  ===================  ======================  ========================  ===========================
Step  Trials  First feasible, TPE  First feasible, random  Noise of best trial, TPE  Noise of best trial, random
====  ======  ===================  ======================  ========================  ===========================
1     96      34                   none                    20.65                     20.32
2     96      none                 none                    18.31                     18.39
3     24      none                 none                    18.65                     18.62
4     48      none                 none                    17.19                     18.96
====  ======  ===================  ======================  ========================  ===========================

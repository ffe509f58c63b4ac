* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt capacitor_array_bound T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=75u l=72u
XC1_2 T1 B1 cap_cmim w=75u l=72u
XC1_3 T1 B1 cap_cmim w=75u l=72u
XC1_4 T1 B1 cap_cmim w=75u l=72u
XC1_5 T1 B1 cap_cmim w=75u l=72u
XC2_1 T2 B2 cap_cmim w=75u l=72u
XC2_2 T2 B2 cap_cmim w=75u l=72u
XC2_3 T2 B2 cap_cmim w=75u l=72u
XC2_4 T2 B2 cap_cmim w=75u l=72u
XC2_5 T2 B2 cap_cmim w=75u l=72u
XC1_6 T1 B1 cap_cmim w=75u l=72u
XC1_7 T1 B1 cap_cmim w=75u l=72u
XC1_8 T1 B1 cap_cmim w=75u l=72u
XC1_9 T1 B1 cap_cmim w=75u l=72u
XC1_10 T1 B1 cap_cmim w=75u l=72u
XC2_6 T2 B2 cap_cmim w=75u l=72u
XC2_7 T2 B2 cap_cmim w=75u l=72u
XC2_8 T2 B2 cap_cmim w=75u l=72u
XC2_9 T2 B2 cap_cmim w=75u l=72u
XC2_10 T2 B2 cap_cmim w=75u l=72u
XC2_11 T2 B2 cap_cmim w=75u l=72u
XC2_12 T2 B2 cap_cmim w=75u l=72u
XC2_13 T2 B2 cap_cmim w=75u l=72u
XC2_14 T2 B2 cap_cmim w=75u l=72u
XC2_15 T2 B2 cap_cmim w=75u l=72u
XC1_11 T1 B1 cap_cmim w=75u l=72u
XC1_12 T1 B1 cap_cmim w=75u l=72u
XC1_13 T1 B1 cap_cmim w=75u l=72u
XC1_14 T1 B1 cap_cmim w=75u l=72u
XC1_15 T1 B1 cap_cmim w=75u l=72u
.ends capacitor_array_bound

* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt capacitor_array_pair T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=32u l=32u
XC2_1 T2 B2 cap_cmim w=32u l=32u
XC2_2 T2 B2 cap_cmim w=32u l=32u
XC1_2 T1 B1 cap_cmim w=32u l=32u
.ends capacitor_array_pair

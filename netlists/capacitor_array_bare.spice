* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt capacitor_array_bare T B VSS
XC1_1 T B cap_cmim w=10u l=10u
XC1_2 T B cap_cmim w=10u l=10u
.ends capacitor_array_bare

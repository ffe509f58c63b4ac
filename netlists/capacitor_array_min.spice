* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt capacitor_array_min T B VSS
XC1_1 T B cap_cmim w=5u l=5u
.ends capacitor_array_min

* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt capacitor_array_large T B VSS
XC1_1 T B cap_cmim w=58u l=58u
XC1_2 T B cap_cmim w=58u l=58u
.ends capacitor_array_large

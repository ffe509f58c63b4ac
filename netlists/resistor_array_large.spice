* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt resistor_array_large A B VSS
XRDUMMY1 VSS VSS VSS rppd w=2u l=10u b=0
XR1_1 A n1_1_1 VSS rppd w=2u l=10u b=0
XR1_2 n1_1_2 n1_1_1 VSS rppd w=2u l=10u b=0
XR1_3 n1_1_2 n1_1_3 VSS rppd w=2u l=10u b=0
XR1_4 n1_1_4 n1_1_3 VSS rppd w=2u l=10u b=0
XR1_5 n1_1_4 n1_1_5 VSS rppd w=2u l=10u b=0
XR1_6 n1_1_6 n1_1_5 VSS rppd w=2u l=10u b=0
XR1_7 n1_1_6 n1_1_7 VSS rppd w=2u l=10u b=0
XR1_8 B n1_1_7 VSS rppd w=2u l=10u b=0
XRDUMMY2 VSS VSS VSS rppd w=2u l=10u b=0
.ends resistor_array_large

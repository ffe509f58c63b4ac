* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt resistor_array_links A B VSS
XRDUMMY1 VSS VSS VSS rppd w=1u l=2u b=0
XR1_1 A n1_1_1 VSS rppd w=1u l=2u b=0
XR1_2 n1_1_2 n1_1_1 VSS rppd w=1u l=2u b=0
XR1_3 n1_1_2 B VSS rppd w=1u l=2u b=0
XR1_4 A n1_2_1 VSS rppd w=1u l=2u b=0
XR1_5 n1_2_2 n1_2_1 VSS rppd w=1u l=2u b=0
XR1_6 n1_2_2 B VSS rppd w=1u l=2u b=0
XRDUMMY2 VSS VSS VSS rppd w=1u l=2u b=0
.ends resistor_array_links

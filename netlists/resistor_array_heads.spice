* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt resistor_array_heads A B VSS
XRDUMMY1 VSS VSS VSS rppd w=0.655u l=2u b=0
XR1_1 A B VSS rppd w=0.655u l=2u b=0
XR1_2 A B VSS rppd w=0.655u l=2u b=0
XR1_3 A B VSS rppd w=0.655u l=2u b=0
XR1_4 A B VSS rppd w=0.655u l=2u b=0
XR1_5 A B VSS rppd w=0.655u l=2u b=0
XR1_6 A B VSS rppd w=0.655u l=2u b=0
XR1_7 A B VSS rppd w=0.655u l=2u b=0
XR1_8 A B VSS rppd w=0.655u l=2u b=0
XR1_9 A B VSS rppd w=0.655u l=2u b=0
XR1_10 A B VSS rppd w=0.655u l=2u b=0
XR1_11 A B VSS rppd w=0.655u l=2u b=0
XR1_12 A B VSS rppd w=0.655u l=2u b=0
XR1_13 A B VSS rppd w=0.655u l=2u b=0
XR1_14 A B VSS rppd w=0.655u l=2u b=0
XR1_15 A B VSS rppd w=0.655u l=2u b=0
XR1_16 A B VSS rppd w=0.655u l=2u b=0
XRDUMMY2 VSS VSS VSS rppd w=0.655u l=2u b=0
.ends resistor_array_heads

* ==============================================================================
* hand_resistor.spice : two chains of two rppd segments in parallel
* ==============================================================================
* One 1 x 4 um segment is 260 ohm x 4 squares plus two heads of 35 ohm um over
* 1 um, 1110 ohm at 27 C. Two in series, twice in parallel, give 1110 ohm.
.subckt hand_resistor A B VSS
XR1 A  n1 VSS rppd w=1u l=4u b=0
XR2 n1 B  VSS rppd w=1u l=4u b=0
XR3 A  n2 VSS rppd w=1u l=4u b=0
XR4 n2 B  VSS rppd w=1u l=4u b=0
.ends hand_resistor

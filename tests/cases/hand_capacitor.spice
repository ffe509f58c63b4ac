* ==============================================================================
* hand_capacitor.spice : a pair of two 10 x 10 um cap_cmim units each
* ==============================================================================
* One unit is 1.5 fF/um2 x 100 um2 plus 0.04 fF/um x 40 um, 151.6 fF, so each
* capacitor is 303.2 fF in closed form and the pair matches exactly.
.subckt hand_capacitor T1 B1 T2 B2 VSS
XC1 T1 B1 cap_cmim w=10u l=10u
XC2 T1 B1 cap_cmim w=10u l=10u
XC3 T2 B2 cap_cmim w=10u l=10u
XC4 T2 B2 cap_cmim w=10u l=10u
.ends hand_capacitor

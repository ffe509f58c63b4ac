* ==============================================================================
* hand_mirror.spice : 1:4 mirror drawn with five output fingers
* ==============================================================================
* Equal fingers at equal drain voltages carry equal currents, so the output
* carries 5 times the reference, a ratio error of +25 % in closed form.
.subckt hand_mirror REF OUT1 VSS
XM1 REF  REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM2 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM3 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM4 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM5 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XM6 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends hand_mirror

* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_1_4 REF OUT1 VSS
XMDUMMY_1 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_3 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMDUMMY_4 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_6 VSS VSS VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_7 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMDUMMY_8 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_9 VSS VSS VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=8u l=1u ng=2
XMDUMMY_10 VSS VSS VSS VSS sg13_lv_nmos w=4u l=1u ng=1
.ends bias_mirror_1_4

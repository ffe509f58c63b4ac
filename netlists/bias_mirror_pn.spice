* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_pn REF OUT1 VSS NW
XMDUMMY_1 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
XMOUT1_5 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_6 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMREF_2 REF REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_7 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMOUT1_8 OUT1 REF VSS VSS sg13_lv_nmos w=4u l=2u ng=2
XMDUMMY_4 VSS VSS VSS VSS sg13_lv_nmos w=2u l=2u ng=1
.ends bias_mirror_pn

* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_contbar_1 REF OUT1 OUT2 VSS
XMDUMMY_1 VSS VSS VSS VSS sg13_lv_nmos w=2.685u l=0.385u ng=1
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT2_1 OUT2 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMREF_2 REF REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT2_2 OUT2 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_lv_nmos w=2.685u l=0.385u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_lv_nmos w=2.685u l=0.385u ng=1
XMOUT2_3 OUT2 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMREF_3 REF REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT2_4 OUT2 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMREF_4 REF REF VSS VSS sg13_lv_nmos w=5.37u l=0.385u ng=2
XMDUMMY_4 VSS VSS VSS VSS sg13_lv_nmos w=2.685u l=0.385u ng=1
.ends bias_mirror_contbar_1

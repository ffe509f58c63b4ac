* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_contbar_3 REF OUT1 VSS
XMDUMMY_1 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_4 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_6 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_7 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMREF_2 REF REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_8 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_9 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_10 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_11 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_12 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_13 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMREF_3 REF REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_14 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_15 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_5 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_16 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_17 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMREF_4 REF REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_18 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMDUMMY_19 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
XMOUT1_6 OUT1 REF VSS VSS sg13_lv_nmos w=3.08u l=7.405u ng=2
XMDUMMY_20 VSS VSS VSS VSS sg13_lv_nmos w=1.54u l=7.405u ng=1
.ends bias_mirror_contbar_3

* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_contbar_2 REF OUT1 OUT2 OUT3 VSS NW
XMDUMMY_1 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_1 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_4 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_1 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_6 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_7 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMREF_1 REF REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_8 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_9 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_2 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_10 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_11 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_2 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_12 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_13 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_2 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_14 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_15 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_3 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_16 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_17 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_3 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_18 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_19 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_3 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_20 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_21 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMREF_2 REF REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_22 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_23 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_4 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_24 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_25 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_4 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_26 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_27 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_4 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_28 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_29 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_5 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_30 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_31 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_5 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_32 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_33 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_5 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_34 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_35 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_6 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_36 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_37 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_6 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_38 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_39 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_7 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_40 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_41 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_6 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_42 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_43 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_7 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_44 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_45 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_8 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_46 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_47 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_7 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_48 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_49 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMREF_3 REF REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_50 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_51 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_8 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_52 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_53 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_9 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_54 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_55 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_8 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_56 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_57 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_9 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_58 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_59 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_10 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_60 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_61 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_9 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_62 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_63 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMREF_4 REF REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_64 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_65 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT3_10 OUT3 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_66 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_67 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT2_11 OUT2 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_68 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMDUMMY_69 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
XMOUT1_10 OUT1 REF VSS VSS sg13_lv_nmos w=2.57u l=9.395u ng=2
XMDUMMY_70 VSS VSS VSS VSS sg13_lv_nmos w=1.285u l=9.395u ng=1
.ends bias_mirror_contbar_2

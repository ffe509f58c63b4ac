* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_tail REF OUT1 OUT2 OUT3 VSS
XMDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_1 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_2 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_1 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_3 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_4 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_5 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_6 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_7 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_2 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_8 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_9 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_10 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_11 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_3 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_12 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_13 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_14 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_15 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_4 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_hv_nmos w=52u l=1.3u ng=1
XMREF_1 REF REF VSS VSS sg13_hv_nmos w=104u l=1.3u ng=2
XMDUMMY_6 VSS VSS VSS VSS sg13_hv_nmos w=52u l=1.3u ng=1
XMDUMMY_7 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_16 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_17 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_4 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_18 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_19 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_20 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_21 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_22 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_8 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_9 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT1_5 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_23 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_24 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_25 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_26 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_27 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_28 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_29 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_10 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_11 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT1_6 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_30 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_31 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_32 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_33 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_7 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_34 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_35 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_36 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_12 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_13 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_37 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_38 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_8 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_39 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_40 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_41 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_42 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_9 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_14 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_15 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_43 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_44 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_45 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_46 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_47 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_10 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_48 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_49 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_16 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_17 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_50 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_51 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_11 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_52 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_53 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_54 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_55 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_56 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_18 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_19 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT1_12 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_57 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_58 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_59 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_60 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_13 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_61 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_62 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_20 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_21 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_63 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_64 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_65 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_14 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_66 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_67 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_68 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_69 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_15 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_22 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_23 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_70 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_71 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT3_1 OUT3 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_72 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_73 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_74 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_75 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_16 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_24 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_25 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_76 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_77 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_78 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_79 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_80 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_17 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_81 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_82 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_26 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_27 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT1_18 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_28 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_29 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT2_83 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_84 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_85 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_86 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_19 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_87 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_88 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_89 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_90 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_30 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMDUMMY_31 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
XMOUT1_20 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_91 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_92 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_93 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_94 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_95 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT1_21 OUT1 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_96 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMOUT2_97 OUT2 REF VSS VSS sg13_hv_nmos w=208u l=1.3u ng=2
XMDUMMY_32 VSS VSS VSS VSS sg13_hv_nmos w=104u l=1.3u ng=1
.ends bias_mirror_tail

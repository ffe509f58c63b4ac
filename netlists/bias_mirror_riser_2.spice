* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_riser_2 REF OUT1 OUT2 OUT3 OUT4 VSS NW
XMDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_1 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_1 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_2 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_4 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_3 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_6 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_7 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_4 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_8 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_9 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_2 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_5 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_10 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_11 VSS VSS VSS VSS sg13_hv_nmos w=32.73u l=1.24u ng=1
XMREF_1 REF REF VSS VSS sg13_hv_nmos w=327.3u l=1.24u ng=10
XMDUMMY_12 VSS VSS VSS VSS sg13_hv_nmos w=32.73u l=1.24u ng=1
XMDUMMY_13 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_6 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_7 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_14 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_15 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_3 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_8 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_16 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_17 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_18 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_19 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_9 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_4 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_20 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_21 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_10 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_11 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_22 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_23 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_5 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_12 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_24 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_25 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_13 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_6 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_26 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_27 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_14 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_15 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_28 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_29 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_7 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_16 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_30 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_31 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT1_2 OUT1 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_32 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_33 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_17 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_8 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_34 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_35 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_18 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_19 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_36 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_37 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_9 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_20 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_38 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_39 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_21 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT4_1 OUT4 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_40 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_41 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_22 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_23 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_42 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_43 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_10 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_24 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_44 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_45 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT1_3 OUT1 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_46 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_47 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_25 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_11 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_48 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_49 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_26 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_27 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_50 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_51 VSS VSS VSS VSS sg13_hv_nmos w=32.73u l=1.24u ng=1
XMREF_2 REF REF VSS VSS sg13_hv_nmos w=327.3u l=1.24u ng=10
XMDUMMY_52 VSS VSS VSS VSS sg13_hv_nmos w=32.73u l=1.24u ng=1
XMDUMMY_53 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_28 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT2_12 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_54 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_55 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_29 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_56 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_57 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_30 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_58 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_59 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT3_31 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_60 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMDUMMY_61 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
XMOUT2_13 OUT2 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMOUT3_32 OUT3 REF VSS VSS sg13_hv_nmos w=981.9u l=1.24u ng=10
XMDUMMY_62 VSS VSS VSS VSS sg13_hv_nmos w=98.19u l=1.24u ng=1
.ends bias_mirror_riser_2

* Written by: python3 designs/driver/schematic.py designs/driver/sizing.toml -o build/driver
* Generated from Kemlay's parameters; edit those, not this file.
.subckt driver_tail REF OUT1 OUT2 OUT3 VSS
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
.ends driver_tail

.subckt driver_stage1 CA BA EA CB BB EB VSS
XQDUMMY1 VSS VSS VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA1 CA BA ea1 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB1 CB BB eb1 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB2 CB BB eb2 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA2 CA BA ea2 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB3 CB BB eb3 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA3 CA BA ea3 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA4 CA BA ea4 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB4 CB BB eb4 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB5 CB BB eb5 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA5 CA BA ea5 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA6 CA BA ea6 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB6 CB BB eb6 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQDUMMY2 VSS VSS VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRA1 ea1 EA VSS rppd w=1.5u l=0.71u b=0
XRB1 eb1 EB VSS rppd w=1.5u l=0.71u b=0
XRB2 eb2 EB VSS rppd w=1.5u l=0.71u b=0
XRA2 ea2 EA VSS rppd w=1.5u l=0.71u b=0
XRB3 eb3 EB VSS rppd w=1.5u l=0.71u b=0
XRA3 ea3 EA VSS rppd w=1.5u l=0.71u b=0
XRA4 ea4 EA VSS rppd w=1.5u l=0.71u b=0
XRB4 eb4 EB VSS rppd w=1.5u l=0.71u b=0
XRB5 eb5 EB VSS rppd w=1.5u l=0.71u b=0
XRA5 ea5 EA VSS rppd w=1.5u l=0.71u b=0
XRA6 ea6 EA VSS rppd w=1.5u l=0.71u b=0
XRB6 eb6 EB VSS rppd w=1.5u l=0.71u b=0
.ends driver_stage1

.subckt driver_stage2 CA BA EA CB BB EB VSS
XQDUMMY1 VSS VSS VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA1 CA BA ea1 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB1 CB BB eb1 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB2 CB BB eb2 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA2 CA BA ea2 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB3 CB BB eb3 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA3 CA BA ea3 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA4 CA BA ea4 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB4 CB BB eb4 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB5 CB BB eb5 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA5 CA BA ea5 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQA6 CA BA ea6 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQB6 CB BB eb6 VSS npn13G2 Nx=4 le=0.9u we=0.07u
XQDUMMY2 VSS VSS VSS VSS npn13G2 Nx=4 le=0.9u we=0.07u
XRA1 ea1 EA VSS rppd w=5u l=0.61u b=0
XRB1 eb1 EB VSS rppd w=5u l=0.61u b=0
XRB2 eb2 EB VSS rppd w=5u l=0.61u b=0
XRA2 ea2 EA VSS rppd w=5u l=0.61u b=0
XRB3 eb3 EB VSS rppd w=5u l=0.61u b=0
XRA3 ea3 EA VSS rppd w=5u l=0.61u b=0
XRA4 ea4 EA VSS rppd w=5u l=0.61u b=0
XRB4 eb4 EB VSS rppd w=5u l=0.61u b=0
XRB5 eb5 EB VSS rppd w=5u l=0.61u b=0
XRA5 ea5 EA VSS rppd w=5u l=0.61u b=0
XRA6 ea6 EA VSS rppd w=5u l=0.61u b=0
XRB6 eb6 EB VSS rppd w=5u l=0.61u b=0
.ends driver_stage2

.subckt driver_load1 A1 B1 A2 B2 VSS
XRDUMMY1 VSS VSS VSS rppd w=5u l=4.225u b=0
XR1_1 A1 B1 VSS rppd w=5u l=4.225u b=0
XR2_1 A2 B2 VSS rppd w=5u l=4.225u b=0
XRDUMMY2 VSS VSS VSS rppd w=5u l=4.225u b=0
.ends driver_load1

.subckt driver_shift A B VSS
XRDUMMY1 VSS VSS VSS rppd w=10u l=3.005u b=0
XR1_1 A B VSS rppd w=10u l=3.005u b=0
XRDUMMY2 VSS VSS VSS rppd w=10u l=3.005u b=0
.ends driver_shift

.subckt driver_load2 A1 B1 A2 B2 VSS
XRDUMMY1 VSS VSS VSS rppd w=10u l=6.66u b=0
XR1_1 A1 B1 VSS rppd w=10u l=6.66u b=0
XR2_1 A2 B2 VSS rppd w=10u l=6.66u b=0
XR2_2 A2 B2 VSS rppd w=10u l=6.66u b=0
XR1_2 A1 B1 VSS rppd w=10u l=6.66u b=0
XRDUMMY2 VSS VSS VSS rppd w=10u l=6.66u b=0
.ends driver_load2

.subckt driver_drop A B VSS
XRDUMMY1 VSS VSS VSS rppd w=1u l=12.03u b=0
XR1_1 A B VSS rppd w=1u l=12.03u b=0
XRDUMMY2 VSS VSS VSS rppd w=1u l=12.03u b=0
.ends driver_drop

.subckt driver_base A1 B1 A2 B2 VSS
XRDUMMY1 VSS VSS VSS rppd w=1u l=7.55u b=0
XR1_1 A1 B1 VSS rppd w=1u l=7.55u b=0
XR2_1 A2 B2 VSS rppd w=1u l=7.55u b=0
XRDUMMY2 VSS VSS VSS rppd w=1u l=7.55u b=0
.ends driver_base

.subckt driver_input T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=53.715u l=53.715u
XC2_1 T2 B2 cap_cmim w=53.715u l=53.715u
.ends driver_input

.subckt driver_output T1 B1 T2 B2 VSS
XC1_1 T1 B1 cap_cmim w=69.995u l=69.995u
XC1_2 T1 B1 cap_cmim w=69.995u l=69.995u
XC2_1 T2 B2 cap_cmim w=69.995u l=69.995u
XC2_2 T2 B2 cap_cmim w=69.995u l=69.995u
.ends driver_output

.subckt driver_bypass T B VSS
XC1_1 T B cap_cmim w=46.435u l=46.435u
.ends driver_bypass

.subckt driver_supply T B VSS
XC1_1 T B cap_cmim w=71.185u l=71.185u
XC1_2 T B cap_cmim w=71.185u l=71.185u
XC1_3 T B cap_cmim w=71.185u l=71.185u
.ends driver_supply

.subckt driver INP INN OUTP OUTN IREF VCC VSS
Xtail IREF tail1 tail2 bias VSS driver_tail
Xstage1 c1p b1p tail1 c1n b1n tail1 VSS driver_stage1
Xstage2 c2p c1p tail2 c2n c1n tail2 VSS driver_stage2
Xload1 shift c1p shift c1n VSS driver_load1
Xshift VCC shift VSS driver_shift
Xload2 VCC c2p VCC c2n VSS driver_load2
Xdrop VCC bias VSS driver_drop
Xbase bias b1p bias b1n VSS driver_base
Xinput b1p INP b1n INN VSS driver_input
Xoutput c2p OUTP c2n OUTN VSS driver_output
Xbypass bias VSS VSS driver_bypass
Xsupply VCC VSS VSS driver_supply
.ends driver

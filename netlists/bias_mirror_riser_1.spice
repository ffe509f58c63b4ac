* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt bias_mirror_riser_1 REF OUT1 OUT2 VSS
XMDUMMY_1 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMOUT1_1 OUT1 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMOUT2_1 OUT2 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMDUMMY_2 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMDUMMY_3 VSS VSS VSS VSS sg13_hv_nmos w=25.105u l=1.195u ng=1
XMREF_1 REF REF VSS VSS sg13_hv_nmos w=251.05u l=1.195u ng=10
XMDUMMY_4 VSS VSS VSS VSS sg13_hv_nmos w=25.105u l=1.195u ng=1
XMDUMMY_5 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMOUT2_2 OUT2 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMDUMMY_6 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMDUMMY_7 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMDUMMY_8 VSS VSS VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMDUMMY_9 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMDUMMY_10 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMOUT1_2 OUT1 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMDUMMY_11 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMDUMMY_12 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
XMOUT2_3 OUT2 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMOUT1_3 OUT1 REF VSS VSS sg13_hv_nmos w=753.15u l=1.195u ng=10
XMDUMMY_13 VSS VSS VSS VSS sg13_hv_nmos w=75.315u l=1.195u ng=1
.ends bias_mirror_riser_1

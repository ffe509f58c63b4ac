* Written by: kemlay build designs/primitives/cells.toml -o build/primitives
* Generated from Kemlay's parameters; edit those, not this file.
.subckt hbt_array_stage1 CA BA EA CB BB EB VSS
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
.ends hbt_array_stage1

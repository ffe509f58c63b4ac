* ==============================================================================
* measure_two_level.spice : two levels of cells over four kit devices
* ==============================================================================
* The outer cell holds the inner one and a plain resistor, which is no kit
* device. Ports and instances are crossed on purpose, so that a wrong map
* of ports to nets gives other node names.
.subckt measure_inner C B E VSS
XQ1 C B N1 VSS npn13G2 Nx=1
+ le=0.9u we=0.07u
XM1 C B
+ N1 VSS sg13_hv_nmos w=1u l=0.45u ng=1
XR1 N1 E VSS rppd w=0.5u l=2u b=0
XC1 C E cap_cmim
+ w=5u l=5u
.ends measure_inner
.subckt measure_outer INP OUT VSS
+ scale=1
XINNER OUT INP MID VSS measure_inner
RLOAD MID VSS 50
.ends measure_outer

* ==============================================================================
* tone_linear.spice : linear RC network in the driver's ports
* ==============================================================================
* A series 30 ohm and 10 pF, then a 150 ohm shunt with 0.5 pF, on each half,
* so that the transient integrates a network with memory at f0. Every index
* and EVM it gives is the measurement's own floor.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Rseries_p INP    mp     30
Cseries_p mp     OUTP   10p
Rshunt_p  OUTP   VSS    150
Cshunt_p  OUTP   VSS    0.5p
Rseries_n INN    mn     30
Cseries_n mn     OUTN   10p
Rshunt_n  OUTN   VSS    150
Cshunt_n  OUTN   VSS    0.5p
Rcollect  VCC    c      1k
Rbase     VCC    b      1meg
XQprobe   c b VSS VSS   npn13G2 Nx=1 le=0.9u we=0.07u
.ends driver

* ==============================================================================
* driver_pair.spice : resistively loaded npn13G2 pair in the driver's ports
* ==============================================================================
* A stand-in for the driver in its benches, worked by hand in
* tests/test_driver.py. Ideal tail, bias and coupling, so that the gain is
* set by the pair's own operating point alone.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Vbias     bias   VSS    1.2
Rbias_p   bias   bp     10k
Rbias_n   bias   bn     10k
Cin_p     INP    bp     1u
Cin_n     INN    bn     1u
XQP       cp     bp     ep     VSS    npn13G2 Nx=4 le=0.9u we=0.07u
XQN       cn     bn     en     VSS    npn13G2 Nx=4 le=0.9u we=0.07u
Rdeg_p    ep     tail   20
Rdeg_n    en     tail   20
Itail     tail   VSS    4m
Rload_p   VCC    cp     200
Rload_n   VCC    cn     200
Cout_p    cp     OUTP   1u
Cout_n    cn     OUTN   1u
.ends driver

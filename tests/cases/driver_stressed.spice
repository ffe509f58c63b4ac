* ==============================================================================
* driver_stressed.spice : devices held just past and just inside ratings
* ==============================================================================
* Ideal sources inside the stand-in hold each device's terminals, whatever
* the supply. QHOT carries current at the test's Vce, QOPEN carries none at
* 2 V, and MHOT holds the test's drain to source voltage.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Rsupply   VCC    VSS    1k
Rinput_p  INP    VSS    50
Rinput_n  INN    VSS    50
Routput_p OUTP   VSS    50
Routput_n OUTN   VSS    50
Vhot      chot   VSS    {stress_vce}
Vopen     copen  VSS    2.0
Vbase     base   VSS    0.85
Vnone     none   VSS    0
XQHOT     chot   base   VSS    VSS    npn13G2 Nx=1 le=0.9u we=0.07u
XQOPEN    copen  none   VSS    VSS    npn13G2 Nx=1 le=0.9u we=0.07u
Vdrain    drain  VSS    {stress_vds}
XMHOT     drain  VSS    VSS    VSS    sg13_hv_nmos w=1u l=1u ng=1
.ends driver

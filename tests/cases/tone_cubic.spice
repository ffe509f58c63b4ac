* ==============================================================================
* tone_cubic.spice : behavioural cubic in the driver's ports
* ==============================================================================
* Vout = a1 vin + a3 vin^3 on the differential voltages, with 50 ohm to VSS
* on each input, so that vin is half the source voltage. Its first harmonic
* is a1 A + 3 a3 A^3 / 4, and its index 3 |a3| A^2 / (4 a1). An npn13G2 biased
* from VCC carries current at a fixed Vce and Vbc, for the peak probes. The
* cube is a product, because ngspice raises the magnitude of a negative base.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Rin_p     INP    VSS    50
Rin_n     INN    VSS    50
Evin      vd     VSS    INP INN 1
Bout_p    OUTP   VSS    v = 0.5 * ({a1} * v(vd) + {a3} * v(vd) * v(vd) * v(vd))
Bout_n    OUTN   VSS    v = -0.5 * ({a1} * v(vd) + {a3} * v(vd) * v(vd) * v(vd))
Rcollect  VCC    c      1k
Rbase     VCC    b      1meg
XQprobe   c b VSS VSS   npn13G2 Nx=1 le=0.9u we=0.07u
.ends driver

* ==============================================================================
* tone_phase_lead.spice : behavioural phase lead that grows with drive
* ==============================================================================
* Vout = a1 vin + k vin^2 C dvin/dt on the differential voltages, the
* derivative taken as the current of a capacitor C. The first harmonic of
* vin^2 dvin/dt is j w A^3 / 4, so the gain is a1 (1 + j x) with a lead of
* atan(x), x = k C w A^2 / (4 a1), positive. ngspice's own ddt() gave the
* lead 5 % short and an AM/AM that the capacitor's current does not.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Rin_p     INP    VSS    50
Rin_n     INN    VSS    50
Evin      vd     VSS    INP INN 1
Vsense    vd     vcap   0
Cderive   vcap   VSS    1p
Bout_p    OUTP   VSS    v = 0.5 * ({a1} * v(vd) + {k} * v(vd) * v(vd) * i(Vsense))
Bout_n    OUTN   VSS    v = -0.5 * ({a1} * v(vd) + {k} * v(vd) * v(vd) * i(Vsense))
Rcollect  VCC    c      1k
Rbase     VCC    b      1meg
XQprobe   c b VSS VSS   npn13G2 Nx=1 le=0.9u we=0.07u
.ends driver

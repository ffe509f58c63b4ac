* ==============================================================================
* tone_kicked.spice : linear gain set by a slow node that the drive kicks
* ==============================================================================
* The gain a1 (1 + k (V(IREF) - 0.1 V)) follows IREF, which IREF's 100 uA
* holds at 0.1 V through 1 kohm with 50 pF, a time constant of 53 ns. A
* node at ks vin^2 reaches IREF through 2.5 pF, so that the drive's onset
* kicks IREF as the driver's tails kick its mirror, and its ripple at 2 f0
* stays on IREF once settled. Settled, the first-harmonic gain is
* a1 (1 + 5 k ks A^2 / 420) at an input amplitude A.
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Cref      IREF   VSS    50p
Rin_p     INP    VSS    50
Rin_n     INN    VSS    50
Evin      vd     VSS    INP INN 1
Bsquare   square VSS    v = {ks} * v(vd) * v(vd)
Ckick     square IREF   2.5p
Bout_p    OUTP   VSS    v = 0.5 * {a1} * (1 + {k} * (v(IREF) - 0.1)) * v(vd)
Bout_n    OUTN   VSS    v = -0.5 * {a1} * (1 + {k} * (v(IREF) - 0.1)) * v(vd)
Rcollect  VCC    c      1k
Rbase     VCC    b      1meg
XQprobe   c b VSS VSS   npn13G2 Nx=1 le=0.9u we=0.07u
.ends driver

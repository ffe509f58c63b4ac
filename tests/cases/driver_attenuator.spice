* ==============================================================================
* driver_attenuator.spice : resistive L pad on each half, in the driver's ports
* ==============================================================================
* A series 30 ohm and a shunt 150 ohm on each half, unmatched on purpose so
* that S11 and S22 are not zero. Its noise figure, output noise and
* stability factor follow in closed form (tests/test_driver.py).
.subckt driver INP INN OUTP OUTN IREF VCC VSS
Rref      IREF   VSS    1k
Rsupply   VCC    VSS    1k
Rseries_p INP    OUTP   30
Rshunt_p  OUTP   VSS    150
Rseries_n INN    OUTN   30
Rshunt_n  OUTN   VSS    150
.ends driver

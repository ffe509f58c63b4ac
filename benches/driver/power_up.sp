* ==============================================================================
* power_up.sp : device voltages while IREF ramps, and with IREF off
* ==============================================================================
* Second review, case C1. IREF sweeps from 1 uA to 100 uA at the corner's
* supply and at 2.625 V, the highest supply of the specification. IREF = 0
* is a point of its own, since leakage and gmin set it.
.options savecurrents

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Rsource_p inp    0      {rsource / 2}
Rsource_n inn    0      {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}

Xdut      inp inn outp outn iref vdd 0  driver

.control
set filetype = ascii
dc iref 1u 100u 1u
write power_corner.raw
alter iref = 0
op
write off_corner.raw
alter vsupply = 2.625
op
write off_high.raw
dc iref 1u 100u 1u
write power_high.raw
.endc
.end

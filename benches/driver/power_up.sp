* ==============================================================================
* power_up.sp : device voltages while IREF ramps, and with IREF off
* ==============================================================================
* Second review, case C1. IREF sweeps from 1 uA to 100 uA at the corner's
* supply and at 2.625 V, the highest supply of the specification. IREF = 0
* is a point of its own, since leakage and gmin set it. It is taken at the
* corner's supply and over the specification's supplies from 2.375 V to
* 2.625 V. The sweep reaches 2.625 V from a solved point, where a cold op
* there failed at hot_low_r once the tail lost its ring of dummy units.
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
dc vsupply 2.375 2.625 0.025
write off_high.raw
alter vsupply = 2.625
dc iref 1u 100u 1u
write power_high.raw
.endc
.end

* ==============================================================================
* dc.sp : driver operating point
* ==============================================================================
* The bench of Kemlay architecture, section 3.1: a 100 ohm differential
* source, 50 ohm to VSS on each output, IREF from an ideal source. The supply
* current is sensed at the driver's own VCC port, so IREF is not in it.
.options savecurrents

Vsupply   vdd    0      {vdd}
Vsense    vdd    vcc    0
Iref      vdd    iref   {iref}
Rsource_p inp    0      {rsource / 2}
Rsource_n inn    0      {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}

Xdut      inp inn outp outn iref vcc 0  driver

.control
op
let idd_ma = i(vsense) * 1e3
print idd_ma
* Tail headroom from every unit of each tail output
show n : vdss
set filetype = ascii
write dc.raw
.endc
.end

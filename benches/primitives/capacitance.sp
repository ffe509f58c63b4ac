* ==============================================================================
* capacitance.sp : top-to-bottom capacitance of a capacitor_array
* ==============================================================================
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply and drive
* ------------------------------------------------------------------------------
* Each top plate is driven with 1 V of ac and each bottom plate is sensed at ac
* ground, so capacitance to VSS carries no sensed current.
Vsupply   vdd  0    {vdd}
Xdut      @NODES@   @CELL@
@SOURCES@

.control
ac lin 1 @FREQUENCY@ @FREQUENCY@
@PRINTS@
.endc
.end

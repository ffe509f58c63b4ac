* ==============================================================================
* resistance.sp : resistance of each resistor of a resistor_array
* ==============================================================================
.include @HEADER@
.include @NETLIST@

* ------------------------------------------------------------------------------
* Supply and forcing
* ------------------------------------------------------------------------------
* Each resistor sees 0.04 vdd from its A end to its sensed B end, small enough
* that the voltage coefficient and self-heating add nothing measurable.
Vsupply   vdd  0    {vdd}
Xdut      @NODES@   @CELL@
@SOURCES@

.control
op
@PRINTS@
.endc
.end

.. Written by: python3 -m kemlay.datasheet from build/driver/current.txt

=============  ===============  ===================================================================================
Part           Primitive        Parameters
=============  ===============  ===================================================================================
driver_tail    bias_mirror      ratios=1:52:150:2 device=sg13_hv_nmos w=40 output_w=80 l=1 fingers=2 current=0.0001
driver_stage1  hbt_array        devices=4 nx=4 pattern=ABBA current=0.0026 ballast_w=2.5 ballast_l=0.525
driver_stage2  hbt_array        devices=4 nx=2 pattern=ABBA current=0.0075 ballast_w=6 ballast_l=0.59
driver_load1   resistor_array   resistors=2 current=0.0026 w=6 l=4.025 series=1 parallel=1
driver_shift   resistor_array   resistors=1 current=0.0052 w=6 l=1.87 series=1 parallel=2
driver_load2   resistor_array   resistors=2 current=0.0075 w=8 l=5.915 series=1 parallel=2
driver_drop    resistor_array   resistors=1 current=0.0002 w=1 l=11.46 series=1 parallel=1
driver_base    resistor_array   resistors=2 current=0.0001 w=1 l=12.19 series=1 parallel=1
driver_input   capacitor_array  capacitors=2 w=44.67 l=44.67 rows=1
driver_output  capacitor_array  capacitors=2 w=57.68 l=57.68 rows=2
driver_bypass  capacitor_array  capacitors=1 w=36.46 l=36.46 rows=1
driver_supply  capacitor_array  capacitors=1 w=66.615 l=66.615 rows=3
=============  ===============  ===================================================================================

.. Written by: python3 -m kemlay.datasheet from build/driver/current.txt

=============  ===============  ======================================================================================
Part           Primitive        Parameters
=============  ===============  ======================================================================================
driver_tail    bias_mirror      ratios=1:42:194:2 device=sg13_hv_nmos w=52 output_w=104 l=1.3 fingers=2 current=0.0001
driver_stage1  hbt_array        devices=6 nx=4 pattern=ABBA current=0.0021 ballast_w=1.5 ballast_l=0.71
driver_stage2  hbt_array        devices=6 nx=4 pattern=ABBA current=0.0097 ballast_w=5 ballast_l=0.61
driver_load1   resistor_array   resistors=2 current=0.0021 w=5 l=4.225 series=1 parallel=1
driver_shift   resistor_array   resistors=1 current=0.0042 w=10 l=3.005 series=1 parallel=1
driver_load2   resistor_array   resistors=2 current=0.0097 w=10 l=6.66 series=1 parallel=2
driver_drop    resistor_array   resistors=1 current=0.0002 w=1 l=12.03 series=1 parallel=1
driver_base    resistor_array   resistors=2 current=0.0001 w=1 l=7.55 series=1 parallel=1
driver_input   capacitor_array  capacitors=2 w=53.715 l=53.715 rows=1
driver_output  capacitor_array  capacitors=2 w=69.995 l=69.995 rows=2
driver_bypass  capacitor_array  capacitors=1 w=46.435 l=46.435 rows=1
driver_supply  capacitor_array  capacitors=1 w=71.185 l=71.185 rows=3
=============  ===============  ======================================================================================

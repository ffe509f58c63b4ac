* ==============================================================================
* hv_finger_width.sp : sg13_hv_nmos current per um against finger width
* ==============================================================================
* What wider output fingers cost a mirror: the kit's model gives a wide
* finger less current per um than a narrow one at the same bias.
.lib cornerMOShv.lib mos_tt
.temp 27

* ------------------------------------------------------------------------------
* Reference unit of two 40 um fingers, outputs of two 160 um and 80 um fingers
* ------------------------------------------------------------------------------
* The outputs have four and two times the reference's width, so at equal
* current density they carry four and two times the reference current. The
* driver's tail outputs use the 80 um finger.
Vcc       vcc    0      2.5
Iref      vcc    ref    100u
Xref      ref ref 0 0   sg13_hv_nmos w=80u l=1u ng=2
Ehold     hold   0      ref 0 1
Vsense    hold   out    0
Xout      out ref 0 0   sg13_hv_nmos w=320u l=1u ng=2
Vhalf     hold   half   0
Xhalf     half ref 0 0  sg13_hv_nmos w=160u l=1u ng=2

.control
op
let error = 100 * (i(vsense) / (4 * 100e-6) - 1)
let half_error = 100 * (i(vhalf) / (2 * 100e-6) - 1)
print error half_error
echo "wide_finger_error_pct = $&error"
echo "output_finger_error_pct = $&half_error"
.endc
.end

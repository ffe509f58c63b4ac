* ==============================================================================
* driver_transient.sp : cost of one extracted driver transient
* ==============================================================================
* The tone bench's transient on the extracted driver at tt and 27 C, 48
* carrier cycles at 32 points a cycle, at about the drive that delivers
* -5 dBm, with the bench's options and without its hold on IREF.
.lib cornerMOSlv.lib mos_tt
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include ../extracted/driver.spice
.temp 27
.options reltol=1e-4 klu

* ------------------------------------------------------------------------------
* Supply, reference, source and loads
* ------------------------------------------------------------------------------
Vsupply   vdd     0       2.5
Iref      vdd     iref    100u
Vsource_p sp      0       dc 0 sin(0  0.0189 2.4g)
Vsource_n sn      0       dc 0 sin(0 -0.0189 2.4g)
Rsource_p sp      inp     50
Rsource_n sn      inn     50
Rload_p   outp    0       50
Rload_n   outn    0       50

Xdut      inp inn outp outn iref vdd 0  driver

.control
set num_threads=1
tran 13.0208p 20n
let output = v(outp) - v(outn)
meas tran swing pp output
.endc
.end

* ==============================================================================
* qam.sp : modulated carrier on the driver, written by kemlay.tone
* ==============================================================================
* A template whose fields kemlay.tone fills. The in-phase and quadrature
* envelopes are piecewise linear at one point a carrier cycle, and the
* source multiplies them onto the carrier, split evenly between its halves.
.include ${header}
.include ${netlist}
* reltol and solver as in tone.sp, so that both paths of the EVM
* cross-check agree
.options reltol=1e-4 klu

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Vphase    envi   0      pwl(${in_phase})
Vquad     envq   0      pwl(${quadrature})
Bsource_p sp     0      v = 0.5 * (v(envi) * cos(2 * pi * ${f0} * time) - v(envq) * sin(2 * pi * ${f0} * time))
Bsource_n sn     0      v = -0.5 * (v(envi) * cos(2 * pi * ${f0} * time) - v(envq) * sin(2 * pi * ${f0} * time))
Rsource_p sp     inp    {rsource / 2}
Rsource_n sn     inn    {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}

Xdut      inp inn outp outn iref vdd 0  driver

.control
set filetype = ascii
tran ${step} ${stop} 0 ${step}
write ${name}.raw v(outp) v(outn) v(sp) v(sn)
.endc
.end

* ==============================================================================
* noise.sp : differential output noise and noise figure at f0
* ==============================================================================
* One source Vs drives both halves through ideal dividers, so that .noise
* refers its input noise to the open-circuit differential source voltage.
* Each load is a noisy and a noiseless resistor in parallel, one of them
* 1 Tohm: the output noise counts the load, and the noise figure does not,
* as the next stage's noise is no part of this one's.
Bcarrier  carrier 0     V = {f0}
Rcarrier  carrier 0     1meg
Bhalf     half   0      V = {rload / 2}
Rhalf     half   0      1meg

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Vsource   vs     0      dc 0 ac 1
Esource_p sp     0      vs 0 0.5
Esource_n sn     0      vs 0 -0.5
Rsource_p sp     inp    {rsource / 2}
Rsource_n sn     inn    {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}
Rquiet_p  outp   0      1e12 noisy=0
Rquiet_n  outn   0      1e12 noisy=0

Xdut      inp inn outp outn iref vdd 0  driver

.control
set filetype = ascii
op
* Values kept as variables, since a new plot hides the vectors of op
let f0 = v(carrier)
let half = v(half)
set carrier = $&f0
set half = $&half
noise v(outp, outn) vsource lin 1 $carrier $carrier
setplot noise1
write noise_load.raw onoise_spectrum inoise_spectrum
alter rload_p = 1e12
alter rload_n = 1e12
alter rquiet_p = $half
alter rquiet_n = $half
noise v(outp, outn) vsource lin 1 $carrier $carrier
setplot noise2
write noise_quiet.raw onoise_spectrum inoise_spectrum
.endc
.end

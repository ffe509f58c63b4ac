* ==============================================================================
* ac.sp : transducer gain at f0 and over a sweep
* ==============================================================================
* The open-circuit source voltage Vs is 1 V, split evenly across the two
* halves of the 100 ohm differential source.
Bcarrier  carrier 0     V = {f0}
Rcarrier  carrier 0     1meg

Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Vsource_p sp     0      dc 0 ac 0.5
Vsource_n sn     0      dc 0 ac 0.5 180
Rsource_p sp     inp    {rsource / 2}
Rsource_n sn     inn    {rsource / 2}
Rload_p   outp   0      {rload / 2}
Rload_n   outn   0      {rload / 2}

Xdut      inp inn outp outn iref vdd 0  driver

.control
set filetype = ascii
op
let f0 = v(carrier)
ac lin 1 $&f0 $&f0
write ac_f0.raw v(outp) v(outn)
ac dec 40 100meg 100g
write ac_sweep.raw v(outp) v(outn)
.endc
.end

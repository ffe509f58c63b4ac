* ==============================================================================
* stability.sp : S-parameters of the four signal ports
* ==============================================================================
* Each signal port is a 50 ohm port to VSS, so the differential pairs see
* 100 ohm and the common modes 25 ohm. The mixed-mode factors are computed
* from the four-port matrix.
Vsupply   vdd    0      {vdd}
Iref      vdd    iref   {iref}
Vport_1   inp    0      dc 0 ac 1 portnum 1 z0 {rsource / 2}
Vport_2   inn    0      dc 0 ac 1 portnum 2 z0 {rsource / 2}
Vport_3   outp   0      dc 0 ac 1 portnum 3 z0 {rload / 2}
Vport_4   outn   0      dc 0 ac 1 portnum 4 z0 {rload / 2}

Xdut      inp inn outp outn iref vdd 0  driver

.control
set filetype = ascii
sp dec 20 0.1g 100g
write sp.raw s_1_1 s_1_2 s_1_3 s_1_4 s_2_1 s_2_2 s_2_3 s_2_4 s_3_1 s_3_2 s_3_3 s_3_4 s_4_1 s_4_2 s_4_3 s_4_4
.endc
.end

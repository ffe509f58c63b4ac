* ==============================================================================
* stability_tail_capacitance.sp : common-mode mu with ideal tails
* ==============================================================================
* Why the first cut misses mu_min: its parts on ideal tail sources, first
* alone and then with the capacitance on the stage-1 tail that the mirror's
* units of that output show at 100 MHz and 0.95 V, measured first.
* The top is the first cut's driver subcircuit with the mirror replaced.
.lib cornerMOShv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerHBT.lib hbt_typ
.include ../../netlists/driver/driver.spice
.temp 27

* ------------------------------------------------------------------------------
* First cut on ideal tails
* ------------------------------------------------------------------------------
Vcc       vcc    0      2.5
Itail1    tail1  0      5m
Itail2    tail2  0      14.4m
Ibias     bias   0      0.2m
Ctail1    tail1  0      1f

Xstage1   c1p b1p tail1 c1n b1n tail1 0  driver_stage1
Xstage2   c2p c1p tail2 c2n c1n tail2 0  driver_stage2
Xload1    shift c1p shift c1n 0          driver_load1
Xshift    vcc shift 0                    driver_shift
Xload2    vcc c2p vcc c2n 0              driver_load2
Xdrop     vcc bias 0                     driver_drop
Xbase     bias b1p bias b1n 0            driver_base
Xinput    b1p inp b1n inn 0              driver_input
Xoutput   c2p outp c2n outn 0            driver_output
Xbypass   bias 0 0                       driver_bypass
Xsupply   vcc 0 0                        driver_supply

* ------------------------------------------------------------------------------
* The first cut's mirror apart, outputs at their tt operating point
* ------------------------------------------------------------------------------
Imirror   vcc    mref   100u
Vmirror_1 mout1  0      dc 0.95 ac 1
Vmirror_2 mout2  0      dc 0.85
Vmirror_3 mout3  0      dc 1.82
Xmirror   mref mout1 mout2 mout3 0       driver_tail

* ------------------------------------------------------------------------------
* Ports of 50 ohm
* ------------------------------------------------------------------------------
Vport_1   inp    0      dc 0 ac 1 portnum 1 z0 50
Vport_2   inn    0      dc 0 ac 1 portnum 2 z0 50
Vport_3   outp   0      dc 0 ac 1 portnum 3 z0 50
Vport_4   outn   0      dc 0 ac 1 portnum 4 z0 50

.control
ac lin 1 100meg 100meg
let stage1_tail_pf = -imag(i(vmirror_1)) / (2 * pi * 100e6) * 1e12
print stage1_tail_pf
* Kept as a variable, since the vector stays with the .ac plot
let tail_farads = stage1_tail_pf * 1e-12
set tail_farads = $&tail_farads
* Common-mode matrix and its Edwards-Sinsky factor, in the control language
sp dec 20 0.1g 100g
let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2) / 2
let scc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4) / 2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2) / 2
let scc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4) / 2
let delta = scc11 * scc22 - scc12 * scc21
let conjugate = real(scc11) - j(imag(scc11))
let mu = (1 - mag(scc11) * mag(scc11)) / (mag(scc22 - delta * conjugate) + mag(scc12 * scc21))
let mu_cm_ideal = vecmin(mu)
print mu_cm_ideal
alter ctail1 = $tail_farads
sp dec 20 0.1g 100g
let scc11 = (s_1_1 + s_1_2 + s_2_1 + s_2_2) / 2
let scc12 = (s_1_3 + s_1_4 + s_2_3 + s_2_4) / 2
let scc21 = (s_3_1 + s_3_2 + s_4_1 + s_4_2) / 2
let scc22 = (s_3_3 + s_3_4 + s_4_3 + s_4_4) / 2
let delta = scc11 * scc22 - scc12 * scc21
let conjugate = real(scc11) - j(imag(scc11))
let mu = (1 - mag(scc11) * mag(scc11)) / (mag(scc22 - delta * conjugate) + mag(scc12 * scc21))
let mu_cm_stage1_tail = vecmin(mu)
print mu_cm_stage1_tail
.endc
.end

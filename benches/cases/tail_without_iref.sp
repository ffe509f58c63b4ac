* ==============================================================================
* tail_without_iref.sp : tail node of a stage-2 pair with IREF off
* ==============================================================================
* Second review, case 1. Stage 1 carries no current, so the stage-2 bases sit
* at VCC through its loads, and the mirror output that forms the tail holds
* only leakage. The sg13_lv_nmos tail then carries the whole emitter voltage.
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerHBT.lib hbt_typ
.include ../../netlists/hbt_array_pair.spice
.include ../../netlists/bias_mirror_1_10_40.spice
.temp 27

* ------------------------------------------------------------------------------
* Supply at its highest corner value, IREF off
* ------------------------------------------------------------------------------
Vcc       vcc    0      2.625
Iref      vcc    ref    0
Rbase_a   vcc    base_a 300
Rbase_b   vcc    base_b 300
Rload_a   vcc    out_a  100
Rload_b   vcc    out_b  100

Xstage2   out_a base_a tail out_b base_b tail 0  hbt_array_pair
Xmirror   ref nc1 tail 0                        bias_mirror_1_10_40
Rnc1      nc1    0      10k

.control
op
print v(tail) v(ref) v(base_a)
.endc
.end

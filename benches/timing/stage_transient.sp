* ==============================================================================
* stage_transient.sp : cost of one extracted output stage transient
* ==============================================================================
* The driver's benches run 48 carrier cycles at 32 points a cycle. This deck
* times one such transient of the extracted output pair on the extracted tail
* mirror, at tt and 27 C, with ideal loads and drive.
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include ../extracted/hbt_array_output.spice
.include ../extracted/bias_mirror_tail.spice
.temp 27

* ------------------------------------------------------------------------------
* Supply, reference, loads and drive
* ------------------------------------------------------------------------------
Vcc       vcc     0       2.5
Iref      vcc     ref     100u
Rload_a   vcc     out_a   100
Rload_b   vcc     out_b   100
Rcopy     vcc     copy    100
Rbias     vcc     bias    1k
Vbase_a   base_a  0       dc 1.6 sin(1.6  0.05 2.4g)
Vbase_b   base_b  0       dc 1.6 sin(1.6 -0.05 2.4g)

Xstage    out_a base_a tail out_b base_b tail 0   hbt_array_output
Xtail     ref copy tail bias 0                    bias_mirror_tail

.control
set num_threads=1
tran 13.0208p 20n
let output = v(out_a) - v(out_b)
meas tran swing pp output
.endc
.end

* ratio.sp  range-mirror and sink ratios against current, one phase
* The V-to-I input is driven directly, with both capacitors in reset.
.param high_range = 1
.param anodic = 0

.param reli_on = 0 en_on = 0 dis_off_on = 0
.param hi_on = {high_range > 0.5 ? 0 : t_never}
.param rm_away_on = {anodic > 0.5 ? 0 : t_never}
.param sk_out_on = {anodic > 0.5 ? t_never : 0} sk_run_on = {anodic > 0.5 ? t_never : 0}
.param rm_out_on = {anodic > 0.5 ? 0 : t_never}

vforce_in vhold 0 dc 0.4

.control
dc vforce_in 0.005 0.855 0.01
let i_out = (v(ret) - v(out)) / 1k
wrdata ratio.txt i(vm_id) i(vm_sink) i_out
.endc
.end

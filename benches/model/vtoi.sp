* vtoi.sp  I1 from a held voltage on C1, through the select switch
.param v_start = 0.4
.param high_range = 1
.param t_clock = 66.667n
.param t_settle = 1u
.param t_read = {t_settle + 15u}
.param t_end = {t_settle + 25u}

* SETTLE from a held C1: the OTA input is released, the V-to-I is enabled into
* the sink diode, and C1 is selected a clock later.
.param rel1_on = 0
.param reli_on = {t_settle} en_on = {t_settle} dis_off_on = {t_settle}
.param rm_sink_on = {t_settle} rm_run_on = {t_settle}
.param sel1_on = {t_settle + t_clock}
.param hi_on = {high_range > 0.5 ? 0 : t_never}

* C1 is preset through 1 GOhm, and the table takes its voltage just before the
* select, because its leakage drops up to 5 mV across the resistor at ff. Every
* held node is defined this way or kept in reset, because a floating one stops
* the operating point at ss.
vstart start 0 {v_start}
rstart start xcore.c1 1g

.options method=gear reltol=1e-4 klu
.save i(vm_id) v(xcore.c1)
.tran 0.1u {t_end} 0 0.1u

.meas tran v_held find v(xcore.c1) at={t_settle - 50n}
.meas tran i1 avg i(vm_id) from={t_read} to={t_end - 0.1u}
.meas tran held find v(xcore.c1) at={t_end - 0.1u}
.end

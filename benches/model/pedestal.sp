* pedestal.sp  both loads of one code, held voltages after LOAD2
.param code = 1023
.param t_clock = 66.667n
.param t_load1 = {1u + t_clock}
.param t_space = {t_load1 + code*t_clock}
.param t_load2 = {t_space + t_clock}
.param t_dump  = {t_load2 + code*t_clock}
.param t_read  = {t_dump + 1u}

* RESET, LOAD1, SPACE and LOAD2 as the sequencer runs them
.param rel1_on = 1u rel2_on = 1u
.param chg1_on = {t_load1} chg1_off = {t_space}
.param chg2_on = {t_load2} chg2_off = {t_dump}
.param cs_run_on = {t_load1} cs_run_off = {t_space} cs_run_on2 = {t_load2} cs_run_off2 = {t_dump}

.options method=gear reltol=1e-4 klu
.save v(xcore.c1) v(xcore.c2)
.tran 10n {t_read + 0.2u} 0 0.1u

.meas tran held1 find v(xcore.c1) at={t_read}
.meas tran held2 find v(xcore.c2) at={t_read}
.meas tran t_end param='t_read'
.meas tran t_off1 param='t_space'
.meas tran t_off2 param='t_dump'
.end

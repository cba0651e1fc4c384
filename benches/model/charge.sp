* charge.sp  charging current against the held voltage
.param cap = 1

* Source steered into one capacitor, both out of reset
.param rel1_on = 0 rel2_on = 0 cs_run_on = 0
.param chg1_on = {cap == 1 ? 0 : t_never} chg2_on = {cap == 2 ? 0 : t_never}

vforce1 xcore.c1 0 dc 0.4
vforce2 xcore.c2 0 dc 0.4

.control
dc vforce1 0 0.85 0.05
wrdata charge1.txt i(vforce1)
dc vforce2 0 0.85 0.05
wrdata charge2.txt i(vforce2)
.endc
.end

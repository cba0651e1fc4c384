* startup: output current and bias start-up while the supplies ramp with reset held, both orders
.param t_ramp=50u t_first=10u t_second=160u
.options method=gear reltol=1e-4
.include circuits/stim_analog.sp

.subckt ramped_channel OUT RET t_vdd=10u t_vddl=10u
vdd  vdd_s  0 pwl(0 0 {t_vdd} 0 {t_vdd+t_ramp} {vdd})
vddl vddl_s 0 pwl(0 0 {t_vddl} 0 {t_vddl+t_ramp} {vdd_logic})
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD  0 1n
cvddl VDDL 0 1n

* Bench reference, which loses its current below 0.5 V like a real sink
biref IREF 0 i=250n*min(1, max(0, v(IREF)/0.5))

* Electrode load, RET at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
bmid  mid 0 v=v(VDD)/2

* Sequencer outputs under reset
* With RST_N held every registered output is low, so each line is a kit buffer on
* the ramping VDDL with its input at VSS.
xbuf_chg1     chg1     0 VDDL 0 sg13g2_buf_1
xbuf_chg2     chg2     0 VDDL 0 sg13g2_buf_1
xbuf_cs_run   cs_run   0 VDDL 0 sg13g2_buf_1
xbuf_rel1     rel1     0 VDDL 0 sg13g2_buf_1
xbuf_rel2     rel2     0 VDDL 0 sg13g2_buf_1
xbuf_reli     reli     0 VDDL 0 sg13g2_buf_1
xbuf_sel1     sel1     0 VDDL 0 sg13g2_buf_1
xbuf_sel2     sel2     0 VDDL 0 sg13g2_buf_1
xbuf_en       en       0 VDDL 0 sg13g2_buf_1
xbuf_hi       hi       0 VDDL 0 sg13g2_buf_1
xbuf_rm_away  rm_away  0 VDDL 0 sg13g2_buf_1
xbuf_rm_out   rm_out   0 VDDL 0 sg13g2_buf_1
xbuf_rm_dump   rm_dump   0 VDDL 0 sg13g2_buf_1
xbuf_sk_out   sk_out   0 VDDL 0 sg13g2_buf_1
xbuf_sk_run   sk_run   0 VDDL 0 sg13g2_buf_1
xbuf_dis_off  dis_off  0 VDDL 0 sg13g2_buf_1
xbuf_pd       pd       0 VDDL 0 sg13g2_buf_1

xana VDD VDDL 0 IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd stim_analog
.ends ramped_channel

* VDD first, and VDDL first
xvdd_first  OUT_a RET_a ramped_channel t_vdd={t_first}  t_vddl={t_second}
xvddl_first OUT_b RET_b ramped_channel t_vdd={t_second} t_vddl={t_first}

* Ramp starts as nodes for the measurements below
vpvdd_a  pvdd_a  0 {t_first}
vpvddl_a pvddl_a 0 {t_second}
vpvdd_b  pvdd_b  0 {t_second}
vpvddl_b pvddl_b 0 {t_first}

* Steps of up to 0.5 us. The ramps are 50 us long, and the times are read
* against a 1 % band (design notes, section 40).
.tran 0.1u 300u 0 0.5u

.control
save v(out_a) v(ret_a) v(out_b) v(ret_b) v(pvdd_a) v(pvddl_a) v(pvdd_b) v(pvddl_b)
+ v(xvdd_first.xana.xrm.vcasp) v(xvdd_first.xana.xcore.casc) v(xvdd_first.xana.force) v(xvdd_first.xana.sink_in)
+ v(xvddl_first.xana.xrm.vcasp) v(xvddl_first.xana.xcore.casc) v(xvddl_first.xana.force)
run
let vcasp_a = v(xvdd_first.xana.xrm.vcasp)
let casc_a  = v(xvdd_first.xana.xcore.casc)
let force_a = v(xvdd_first.xana.force)
let sink_a  = v(xvdd_first.xana.sink_in)
let vcasp_b = v(xvddl_first.xana.xrm.vcasp)
let casc_b  = v(xvddl_first.xana.xcore.casc)
let force_b = v(xvddl_first.xana.force)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out_a) v(ret_a) v(out_b) v(ret_b) v(pvdd_a) v(pvddl_a) v(pvdd_b) v(pvddl_b)
+ vcasp_a casc_a force_a vcasp_b casc_b force_b sink_a
.endc
.end

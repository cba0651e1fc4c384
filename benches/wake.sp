* wake: bias nodes released from low-power idle, standing current rebuilt
.param t_release=5u t_stop=250u
.options method=gear reltol=1e-4 klu
.include circuits/stim_analog.sp

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------
vdd   vdd_s  0    {vdd}
vddl  vddl_s 0    {vdd_logic}
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD    0    1n
cvddl VDDL   0    1n
iref  IREF   0    250n

* ----------------------------------------------------------------------------
* Electrode load, RET held at VDD/2 through 100 Ohm
* ----------------------------------------------------------------------------
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0   {vdd/2}

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------
* Every line is low, as in IDLE, but the power-down line and cs_run, which the
* sequencer raises with it. The operating point is the low-power idle,
* whatever its length, and both lines fall at t_release.
vpd   pd_s 0 pwl(0 {vdd_logic} {t_release} {vdd_logic} {t_release+5n} 0)
rpd   pd_s pd_l 1k

xbuf_chg1     chg1     0    VDDL 0 sg13g2_buf_1
xbuf_chg2     chg2     0    VDDL 0 sg13g2_buf_1
xbuf_cs_run   cs_run   pd_l VDDL 0 sg13g2_buf_1
xbuf_rel1     rel1     0    VDDL 0 sg13g2_buf_1
xbuf_rel2     rel2     0    VDDL 0 sg13g2_buf_1
xbuf_reli     reli     0    VDDL 0 sg13g2_buf_1
xbuf_sel1     sel1     0    VDDL 0 sg13g2_buf_1
xbuf_sel2     sel2     0    VDDL 0 sg13g2_buf_1
xbuf_en       en       0    VDDL 0 sg13g2_buf_1
xbuf_hi       hi       0    VDDL 0 sg13g2_buf_1
xbuf_rm_away  rm_away  0    VDDL 0 sg13g2_buf_1
xbuf_rm_out   rm_out   0    VDDL 0 sg13g2_buf_1
xbuf_rm_dump  rm_dump  0    VDDL 0 sg13g2_buf_1
xbuf_sk_out   sk_out   0    VDDL 0 sg13g2_buf_1
xbuf_sk_run   sk_run   0    VDDL 0 sg13g2_buf_1
xbuf_dis_off  dis_off  0    VDDL 0 sg13g2_buf_1
xbuf_pd       pd       pd_l VDDL 0 sg13g2_buf_1

* ----------------------------------------------------------------------------
* Channel
* ----------------------------------------------------------------------------
xana VDD VDDL 0 IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd stim_analog

* Release time as a node for the measurement
vprel prel 0 {t_release}

.tran 0.1u {t_stop} 0 0.5u

.control
save v(prel) v(xana.vbnc) v(xana.xrm.vcasp) v(xana.vi_gate) v(xana.xvi.fb) v(xana.sink_in) v(xana.id)
+ v(xana.xcore.charge)
run
let vbnc = v(xana.vbnc)
let vcasp = v(xana.xrm.vcasp)
let gate = v(xana.vi_gate)
let fb = v(xana.xvi.fb)
let sink = v(xana.sink_in)
let diode = v(xana.id)
let source = v(xana.xcore.charge)
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(prel) vbnc vcasp gate fb sink diode source
.endc
.end

* channel_low.sp  codes 1, 4 and 8 in one run, high range, to the end of the last CATHODIC
.param code_a=1 code_b=4 code_c=8 high_range=1 t_phase=20 t_gap=5 t_dis=5
.options method=trap reltol=1e-3 klu

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Three cycles, one per code
* Each trigger leaves t_slack after the last cycle's nominal end, from the
* cycle timing that the model bench includes.
.param t_slack = 10u
.param t_trig_b  = {3u + wake_us*1u + cycle_s(code_a, t_phase, t_gap, t_dis) + t_slack}
.param t_trig_c  = {t_trig_b + cycle_s(code_b, t_phase, t_gap, t_dis) + t_slack}
xrig OUT RET BUSY 0 channel_rig
+ code={code_a} code2={code_b} code3={code_c} t_trig2={t_trig_b} t_trig3={t_trig_c}
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Time points around every state change of the three cycles, so the logic
* bridge never cuts a step back (design notes, section 41)
xguard_a 0 step_guard code={code_a} code2={code_a} t_phase={t_phase} t_gap={t_gap}
+ anodic_clocks={15*t_phase} t_dis={t_dis}
xguard_b 0 step_guard t_trig={t_trig_b} wakes=0 code={code_b} code2={code_b} t_phase={t_phase} t_gap={t_gap}
+ anodic_clocks={15*t_phase} t_dis={t_dis}
xguard_c 0 step_guard t_trig={t_trig_c} wakes=0 code={code_c} code2={code_c} t_phase={t_phase} t_gap={t_gap}
+ anodic_clocks={15*t_phase} t_dis={t_dis}

* Settings as nodes for the measurements
vpa     pa     0 {code_a}
vpb     pb     0 {code_b}
vpc     pc     0 {code_c}
vplogic plogic 0 {vdd_logic}

* Trapezoidal steps of up to 200 ns, as in the linearity bench
.tran 0.1u {t_trig_c + cathodic_s(code_c) + t_phase*1u + t_slack} 0 0.2u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pa) v(pb) v(pc) v(plogic)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pa) v(pb) v(pc) v(plogic)
.endc
.end

* linearity: endpoint error at code 512 and the codes below 16, seven codes in one run
.param high_range=1 t_phase=20 t_gap=5 t_dis=5
.param code_a=1 code_b=2 code_c=4 code_d=8 code_e=16 code_f=512 code_g=1023
.options method=trap reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/cycle_timing.inc
.include benches/setting_pins.inc
.include benches/channel_rig.inc

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Seven cycles, one per code, each triggered when the last has ended
.param t_trig_b={3u + wake_us*1u + cycle_s(code_a, t_phase, t_gap, t_dis)}
.param t_trig_c={t_trig_b + cycle_s(code_b, t_phase, t_gap, t_dis)}
.param t_trig_d={t_trig_c + cycle_s(code_c, t_phase, t_gap, t_dis)}
.param t_trig_e={t_trig_d + cycle_s(code_d, t_phase, t_gap, t_dis)}
.param t_trig_f={t_trig_e + cycle_s(code_e, t_phase, t_gap, t_dis)}
.param t_trig_g={t_trig_f + cycle_s(code_f, t_phase, t_gap, t_dis)}
.param t_stop={t_trig_g + cycle_s(code_g, t_phase, t_gap, t_dis)}
xrig OUT RET BUSY 0 channel_rig
+ code={code_a} code2={code_b} code3={code_c} code4={code_d} code5={code_e} code6={code_f} code7={code_g}
+ t_trig2={t_trig_b} t_trig3={t_trig_c} t_trig4={t_trig_d} t_trig5={t_trig_e} t_trig6={t_trig_f} t_trig7={t_trig_g}
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcode1 pcode1 0 {code_a}
vpcode2 pcode2 0 {code_b}
vpcode3 pcode3 0 {code_c}
vpcode4 pcode4 0 {code_d}
vpcode5 pcode5 0 {code_e}
vpcode6 pcode6 0 {code_f}
vpcode7 pcode7 0 {code_g}
vpphase pphase 0 {t_phase}
vphr    phr    0 {high_range}

* Trapezoidal steps of up to 200 ns, or T_PHASE/100 down to 50 ns. Longer steps
* moved the net charge of the low codes by up to 1.2 pC, and let the logic run
* ahead of the analog time at short phases (design notes, section 40).
.tran 0.1u {t_stop} 0 {max(50n, min(0.2u, t_phase*10n))}

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode1) v(pcode2) v(pcode3) v(pcode4) v(pcode5) v(pcode6) v(pcode7) v(pphase) v(phr)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode1) v(pcode2) v(pcode3) v(pcode4) v(pcode5) v(pcode6) v(pcode7) v(pphase) v(phr)
.endc
.end

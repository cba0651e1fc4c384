* transfer_low: cathodic current at seven consecutive codes from FIRST, up to code 32
.param high_range=1 first=0 last=32 t_phase=20 t_gap=5 t_dis=5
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

* Codes of the seven slots
.param code_a={first}   code_b={first+1} code_c={first+2} code_d={first+3}
.param code_e={first+4} code_f={first+5} code_g={first+6}
.param cycles_run={min(7, last - first + 1)}

* End of each slot's cycle, one after the other
.param end_a={3u + wake_us*1u + cycle_s(code_a, t_phase, t_gap, t_dis)}
.param end_b={end_a + cycle_s(code_b, t_phase, t_gap, t_dis)}
.param end_c={end_b + cycle_s(code_c, t_phase, t_gap, t_dis)}
.param end_d={end_c + cycle_s(code_d, t_phase, t_gap, t_dis)}
.param end_e={end_d + cycle_s(code_e, t_phase, t_gap, t_dis)}
.param end_f={end_e + cycle_s(code_f, t_phase, t_gap, t_dis)}
.param end_g={end_f + cycle_s(code_g, t_phase, t_gap, t_dis)}

* Triggers
* A slot whose code is above LAST is never triggered: its trigger and CODE step
* go to whole seconds, past the end of the run, as the rig's own defaults do.
.param t_trig_b={code_b <= last ? end_a : 1}
.param t_trig_c={code_c <= last ? end_b : 2}
.param t_trig_d={code_d <= last ? end_c : 3}
.param t_trig_e={code_e <= last ? end_d : 4}
.param t_trig_f={code_f <= last ? end_e : 5}
.param t_trig_g={code_g <= last ? end_f : 6}
.param t_stop={cycles_run < 2 ? end_a : cycles_run < 3 ? end_b : cycles_run < 4 ? end_c :
+ cycles_run < 5 ? end_d : cycles_run < 6 ? end_e : cycles_run < 7 ? end_f : end_g}

xrig OUT RET BUSY 0 channel_rig
+ code={code_a} code2={code_b} code3={code_c} code4={code_d} code5={code_e} code6={code_f} code7={code_g}
+ t_trig2={t_trig_b} t_trig3={t_trig_c} t_trig4={t_trig_d} t_trig5={t_trig_e} t_trig6={t_trig_f} t_trig7={t_trig_g}
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcode1  pcode1  0 {code_a}
vpcode2  pcode2  0 {code_b}
vpcode3  pcode3  0 {code_c}
vpcode4  pcode4  0 {code_d}
vpcode5  pcode5  0 {code_e}
vpcode6  pcode6  0 {code_f}
vpcode7  pcode7  0 {code_g}
vpcycles pcycles 0 {cycles_run}
vpphase  pphase  0 {t_phase}
vphr     phr     0 {high_range}

* Trapezoidal steps of up to 200 ns, as in the linearity bench
.tran 0.1u {t_stop} 0 0.2u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode1) v(pcode2) v(pcode3) v(pcode4) v(pcode5) v(pcode6) v(pcode7) v(pcycles) v(pphase) v(phr)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode1) v(pcode2) v(pcode3) v(pcode4) v(pcode5) v(pcode6) v(pcode7) v(pcycles) v(pphase) v(phr)
.endc
.end

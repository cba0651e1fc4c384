* linearity: endpoint error at code 512, codes 16, 512 and 1023 in one run
.param high_range=1 t_phase=20 t_gap=5 t_dis=5
.param code_a=16 code_b=512 code_c=1023
.options method=gear reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/setting_pins.inc
.include benches/channel_rig.inc

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Three cycles, one per code, each triggered when the last has ended
.param t_cycle_a={22u + 2*code_a/15e6 + 2*t_phase*1u + t_gap*1u + t_dis*1u}
.param t_cycle_b={22u + 2*code_b/15e6 + 2*t_phase*1u + t_gap*1u + t_dis*1u}
.param t_trig_b={3u + t_cycle_a}
.param t_trig_c={3u + t_cycle_a + t_cycle_b}
xrig OUT RET BUSY 0 channel_rig
+ code={code_a} code2={code_b} code3={code_c} t_trig2={t_trig_b} t_trig3={t_trig_c}
+ high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpa  pa  0 {code_a}
vpb  pb  0 {code_b}
vpc  pc  0 {code_c}
vpphase pphase 0 {t_phase}

* Steps of up to 100 ns carry the ss turn-on in SETTLE (design notes, section 15).
.tran 0.1u {t_trig_c + 22u + 2*code_c/15e6 + 2*t_phase*1u + t_gap*1u + t_dis*1u} 0 0.1u

.control
save v(out) v(ret) v(busy) v(pa) v(pb) v(pc) v(pphase)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(pa) v(pb) v(pc) v(pphase)
.endc
.end

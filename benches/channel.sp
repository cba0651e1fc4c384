* channel: full-scale biphasic pulse at the rated timing, high range
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=20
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

* Channel, triggered at 3 us
xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements below
vpcode  pcode  0 {code}
vpphase pphase 0 {t_phase}
vpgap   pgap   0 {t_gap}

* Trapezoidal steps of up to 1 us (design notes, section 40).
.tran 0.1u {3u + wake_us*1u + cycle_s(code, t_phase, t_gap, t_dis) + 3u} 0 1u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.en) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode) v(pphase) v(pgap) i(v.xrig.vdd)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.en) v(xrig.xdut.sk_out) v(xrig.xdut.rm_out)
+ v(pcode) v(pphase) v(pgap) i(v.xrig.vdd)
.endc
.end

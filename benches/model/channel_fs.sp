* channel_fs.sp  rated pulse at full scale, high range, to the end of CATHODIC
.param code=1023 high_range=1 t_phase=100 t_gap=50 t_dis=20
.options method=trap reltol=1e-3 klu

* Electrode load, RET held at VDD/2 through 100 Ohm
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Channel, triggered at 3 us
xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}

* Settings as nodes for the measurements
vpcode  pcode  0 {code}
vpphase pphase 0 {t_phase}
vpgap   pgap   0 {t_gap}

* Trapezoidal steps of up to 1 us, as in the channel bench. cathodic_s comes
* from the cycle timing, which the model bench includes.
.tran 0.1u {3u + wake_us*1u + cathodic_s(code) + t_phase*1u + 2u} 0 1u

.control
save v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pcode) v(pphase) v(pgap)
run
set wr_singlescale
set wr_vecnames
wrdata waves.txt v(out) v(ret) v(busy) v(xrig.xdut.sk_out) v(pcode) v(pphase) v(pgap)
.endc
.end

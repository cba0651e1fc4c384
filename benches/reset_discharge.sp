* reset_discharge: reset in the middle of CATHODIC, electrode with a series capacitor
.param code=1023 high_range=0 t_phase=100 t_gap=50 t_dis=20
.options method=gear reltol=1e-3 klu
.include circuits/stim_analog.sp
.include circuits/stim_channel.sp
.include benches/cycle_timing.inc
.include benches/setting_pins.inc
.include benches/channel_rig.inc

* Electrode: 1 kOhm and 10 nF of double layer in series, RET at VDD/2 through 100 Ohm.
* The low range puts about 0.24 V on the capacitor by mid-phase, and the
* discharge path (1 kOhm and the switch) empties it with a time constant of about 10 us.
rload OUT el 1k
cdl   el  RET 10n
rret  RET mid 100
vmid  mid 0 {vdd/2}

* Cathodic starts about 255.6 us after the trigger at 3 us, WAKE included, and
* RST_N falls 50 us into it.
.param t_cathodic = {3u + wake_us*1u + cathodic_s(code)}
.param t_cut = {t_cathodic + 50u}
.param t_read = {t_cut + 50u}

xrig OUT RET BUSY 0 channel_rig
+ code={code} high_range={high_range} t_phase={t_phase} t_gap={t_gap} t_dis={t_dis}
+ t_reset_again={t_cut}

* Steps of up to 100 ns, as in the channel bench
.save v(el) v(ret) v(busy)
.tran 0.1u {t_read + 1u} 0 0.1u

.meas tran el_cut   find v(el)  at={t_cut}
.meas tran ret_cut  find v(ret) at={t_cut}
.meas tran el_read  find v(el)  at={t_read}
.meas tran ret_read find v(ret) at={t_read}
.meas tran busy_after find v(busy) at={t_cut + 1u}
.meas tran v_cut    param='el_cut - ret_cut'
.meas tran v_read   param='el_read - ret_read'
.meas tran residual_pct param='100*abs(v_read/v_cut)'
.end

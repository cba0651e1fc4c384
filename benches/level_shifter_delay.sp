* ----------------------------------------------------------------------------
* level_shifter_delay.sp  VDDL input to VDD output delay, both edges
* ----------------------------------------------------------------------------

.param t_edge = 0.5n
.param t_rise = 20n
.param t_fall = 80n
.param t_stop = 140n

* ----------------------------------------------------------------------------
* Supplies and input
* ----------------------------------------------------------------------------

vdd   VDD   0 {vdd}
vddl  VDDL  0 {vdd_logic}
vin   in    0 pwl(0 0 {t_rise} 0 {t_rise+t_edge} {vdd_logic} {t_fall} {vdd_logic} {t_fall+t_edge} 0)
vforce force 0 0

xdut  VDD VDDL 0 in force out out_b level_shifter

* ----------------------------------------------------------------------------
* Switch gate loads
* ----------------------------------------------------------------------------

* The range mirror's steering PMOS is the heaviest gate that any shifter
* drives, so it hangs on out, the output that is timed. The output stage's
* steering NMOS loads out_b.
xload_p  VDD out   VDD VDD sg13_hv_pmos w=160u l=0.45u ng=16 as=36.4p ad=30.4p ps=203.6u pd=163u
xload_n  0   out_b 0   0   sg13_hv_nmos w=60u  l=0.45u ng=6  as=15.9p ad=11.4p ps=92.12u pd=61.52u

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.tran 10p {t_stop}

.meas tran t_in_rise  when v(in)={vdd_logic/2} rise=1
.meas tran t_in_fall  when v(in)={vdd_logic/2} fall=1
.meas tran t_out_rise when v(out)={vdd/2} rise=1 td={t_rise}
.meas tran t_out_fall when v(out)={vdd/2} fall=1 td={t_fall}
.meas tran delay_rise_ns param='1e9*(t_out_rise - t_in_rise)'
.meas tran delay_fall_ns param='1e9*(t_out_fall - t_in_fall)'
.meas tran delay_ns      param='max(delay_rise_ns, delay_fall_ns)'

.end

* ----------------------------------------------------------------------------
* droop.sp  C2 held after its load and after select
* ----------------------------------------------------------------------------
.include circuits/ctdac_core.sp
.include circuits/vi_converter.sp
.include circuits/level_shifter.sp
.include circuits/vddl_monitor.sp

.param code    = 1023
.param t_float = 0
.param t_held  = 250

* ----------------------------------------------------------------------------
* Sequence
* ----------------------------------------------------------------------------

* Both loads run, so C2 starts its hold with whatever C1's ramp coupled into
* it. C2 floats unselected for t_float us (SETTLE, CATHODIC and GAP of the
* longest pulse), then is selected straight after the OTA input is released
* and held for t_held us (ANODIC).
.param t_edge    = 5n
.param t_clock   = 66.667n
.param t_reset   = 1u
.param t_load1   = {t_reset + t_clock}
.param t_space   = {t_load1 + code*t_clock}
.param t_load2   = {t_space + t_clock}
.param t_dump    = {t_load2 + code*t_clock}
.param t_float_s = {t_float*1u}
.param t_release = {t_dump + t_clock + t_float_s}
.param t_select  = {t_release + t_clock}
* hold is timed from 2 us after select, once the next stage has settled
.param t_hold    = {t_select + 2u}

* ----------------------------------------------------------------------------
* Supplies and reference
* ----------------------------------------------------------------------------

vdd   vdd_s  0 {vdd}
vddl  vddl_s 0 {vdd_logic}
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD  0 1n
cvddl VDDL 0 1n

* cascoded NMOS sink as in the channel benches, with the pin's 2 pF
vref_top ref_top 0 {vdd}
iref_in  ref_top ref_d 250n
xref_d   ref_d  ref_d  0     0 sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
xref_s   ref_s  ref_d  0     0 sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
vref_c   ref_c  0 1.5
xref_c   IREF   ref_c  ref_s 0 sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
cref_pin IREF   0 2p

* ----------------------------------------------------------------------------
* Logic-level controls, 1 kOhm each, into the level shifters
* ----------------------------------------------------------------------------

vrel   rel_s   0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd_logic})
vchg1  chg1_s  0 pwl(0 0 {t_load1} 0 {t_load1+t_edge} {vdd_logic}
+                    {t_load1 + code*t_clock} {vdd_logic} {t_load1 + code*t_clock + t_edge} 0)
vchg2  chg2_s  0 pwl(0 0 {t_load2} 0 {t_load2+t_edge} {vdd_logic} {t_dump} {vdd_logic} {t_dump+t_edge} 0)
vrun   run_s   0 pwl(0 0 {t_load1} 0 {t_load1+t_edge} {vdd_logic} {t_space} {vdd_logic} {t_space+t_edge} 0
+                    {t_load2} 0 {t_load2+t_edge} {vdd_logic} {t_dump} {vdd_logic} {t_dump+t_edge} 0)
vreli  reli_s  0 pwl(0 0 {t_release} 0 {t_release+t_edge} {vdd_logic})
vsel2  sel2_s  0 pwl(0 0 {t_select} 0 {t_select+t_edge} {vdd_logic})
vlow   low_s   0 0

rrel1  rel_s   rel1_l   1k
rrel2  rel_s   rel2_l   1k
rchg1  chg1_s  chg1_l   1k
rchg2  chg2_s  chg2_l   1k
rrun   run_s   run_l    1k
rreli  reli_s  reli_l   1k
rsel1  low_s   sel1_l   1k
rsel2  sel2_s  sel2_l   1k
ren    reli_s  en_l     1k

xmon  VDD VDDL 0 force vddl_monitor

xls_chg1  VDD VDDL 0 chg1_l force chg1   chg1_b   level_shifter
xls_chg2  VDD VDDL 0 chg2_l force chg2   chg2_b   level_shifter
xls_run   VDD VDDL 0 run_l  force cs_run cs_run_b level_shifter
xls_rel1  VDD VDDL 0 rel1_l force rel1   rel1_b   level_shifter
xls_rel2  VDD VDDL 0 rel2_l force rel2   rel2_b   level_shifter
xls_reli  VDD VDDL 0 reli_l force reli   reli_b   level_shifter
xls_sel1  VDD VDDL 0 sel1_l force sel1   sel1_b   level_shifter
xls_sel2  VDD VDDL 0 sel2_l force sel2   sel2_b   level_shifter
xls_en    VDD VDDL 0 en_l   force en     en_b     level_shifter

* ----------------------------------------------------------------------------
* Core and its next stage
* ----------------------------------------------------------------------------

x    VDD 0 IREF vhold chg1 chg1_b chg2 chg2_b cs_run cs_run_b
+    rel1 rel1_b rel2 rel2_b reli reli_b sel1 sel1_b sel2 sel2_b ctdac_core

xvi  VDD 0 IREF vhold id en en_b vi_gate vi_gate 0 VDD vi_converter
rid  VDD id 10k

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

* Steps of up to 1 us through the hold (design notes, section 40)
.options method=gear reltol=1e-4 klu
.save v(x.c2) v(vhold)
.tran 10n {t_hold + t_held*1u} 0 1u

* The drift while C2 floats adds to the largest move after select, so the
* step of charge sharing at select is not counted as droop.
.meas tran v_load   find v(x.c2) at={t_dump + 0.25u}
.meas tran v_float0 find v(x.c2) at={min(t_dump + 0.25u, t_release - 10n)}
.meas tran v_float1 find v(x.c2) at={t_release - 10n}
.meas tran v_start  find v(x.c2) at={t_hold}
.meas tran v_high   max  v(x.c2) from={t_hold} to={t_hold + t_held*1u}
.meas tran v_low    min  v(x.c2) from={t_hold} to={t_hold + t_held*1u}
.meas tran load_mv  param='1000*v_load'
.meas tran float_mv param='1000*abs(v_float1 - v_float0)'
.meas tran droop_mv param='float_mv + 1000*max(v_high - v_start, v_start - v_low)'

.end

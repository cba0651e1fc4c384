* ----------------------------------------------------------------------------
* droop.sp  C2 held 250 us at code 1023
* ----------------------------------------------------------------------------

* ----------------------------------------------------------------------------
* Timing
* ----------------------------------------------------------------------------

.param t_edge   = 5n
.param t_clock  = 66.667n
.param code     = 1023
.param t_reset  = 1u
.param t_load   = 1.2u
.param t_dump   = {t_load + code*t_clock}
.param t_select = {t_dump + 0.5u}
* hold is timed from 2 us after select, once the next stage has settled
.param t_hold   = {t_select + 2u}
.param t_end    = {t_hold + 250u}

* ----------------------------------------------------------------------------
* Supply and reference
* ----------------------------------------------------------------------------

vsupply VDD 0 {vdd}
iref    IREF 0 250n

* ----------------------------------------------------------------------------
* Control lines
* ----------------------------------------------------------------------------

* every line goes through 1 kOhm, with both polarities from their own source
vrel1     rel1_s     0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
vrel1_b   rel1_b_s   0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+t_edge} 0)
vrel2     rel2_s     0 pwl(0 0 {t_reset} 0 {t_reset+t_edge} {vdd})
vrel2_b   rel2_b_s   0 pwl(0 {vdd} {t_reset} {vdd} {t_reset+t_edge} 0)

vchg2     chg2_s     0 pwl(0 0 {t_load} 0 {t_load+t_edge} {vdd} {t_dump} {vdd} {t_dump+t_edge} 0)
vchg2_b   chg2_b_s   0 pwl(0 {vdd} {t_load} {vdd} {t_load+t_edge} 0 {t_dump} 0 {t_dump+t_edge} {vdd})
vrun      run_s      0 pwl(0 0 {t_load} 0 {t_load+t_edge} {vdd} {t_dump} {vdd} {t_dump+t_edge} 0)
vrun_b    run_b_s    0 pwl(0 {vdd} {t_load} {vdd} {t_load+t_edge} 0 {t_dump} 0 {t_dump+t_edge} {vdd})

vsel2     sel2_s     0 pwl(0 0 {t_select} 0 {t_select+t_edge} {vdd})
vsel2_b   sel2_b_s   0 pwl(0 {vdd} {t_select} {vdd} {t_select+t_edge} 0)
vreli     reli_s     0 pwl(0 0 {t_select} 0 {t_select+t_edge} {vdd})
vreli_b   reli_b_s   0 pwl(0 {vdd} {t_select} {vdd} {t_select+t_edge} 0)

vlow      low_s      0 0
vhigh     high_s     0 {vdd}

rrel1     rel1_s     rel1     1k
rrel1_b   rel1_b_s   rel1_b   1k
rrel2     rel2_s     rel2     1k
rrel2_b   rel2_b_s   rel2_b   1k
rchg1     low_s      chg1     1k
rchg1_b   high_s     chg1_b   1k
rchg2     chg2_s     chg2     1k
rchg2_b   chg2_b_s   chg2_b   1k
rrun      run_s      cs_run   1k
rrun_b    run_b_s    cs_run_b 1k
rsel1     low_s      sel1     1k
rsel1_b   high_s     sel1_b   1k
rsel2     sel2_s     sel2     1k
rsel2_b   sel2_b_s   sel2_b   1k
rreli     reli_s     reli     1k
rreli_b   reli_b_s   reli_b   1k
ren       low_s      en       1k
ren_b     high_s     en_b     1k

* ----------------------------------------------------------------------------
* Core and its load
* ----------------------------------------------------------------------------

x    VDD 0 IREF vhold chg1 chg1_b chg2 chg2_b cs_run cs_run_b
+    rel1 rel1_b rel2 rel2_b reli reli_b sel1 sel1_b sel2 sel2_b ctdac_core

xvi  VDD 0 IREF vhold id en en_b vi_gate vi_gate vi_converter
rid  VDD id 10k

* ----------------------------------------------------------------------------
* Measurements
* ----------------------------------------------------------------------------

.options method=gear reltol=1e-4
.save v(x.c2) v(vhold)
.tran 10n {t_end}

.meas tran v_load  find v(x.c2) at={t_dump + 0.25u}
.meas tran v_start find v(x.c2) at={t_hold}
.meas tran v_high  max  v(x.c2) from={t_hold} to={t_end}
.meas tran v_low   min  v(x.c2) from={t_hold} to={t_end}
.meas tran load_mv  param='1000*v_load'
.meas tran droop_mv param='1000*max(v_high - v_start, v_start - v_low)'

.end

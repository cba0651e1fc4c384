* ----------------------------------------------------------------------------
* rig.inc  analog channel with ammeters and timed controls
* ----------------------------------------------------------------------------

* Supplies
vdd   vdd_s  0 {vdd}
vddl  vddl_s 0 {vdd_logic}
rvdd  vdd_s  VDD  1
rvddl vddl_s VDDL 1
cvdd  VDD  0 1n
cvddl VDDL 0 1n

* Reference sink, as in the channel benches
vref_top ref_top 0 {vdd}
iref_in  ref_top ref_d 250n
xref_d   ref_d  ref_d  0     0 sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
xref_s   ref_s  ref_d  0     0 sg13_hv_nmos w=4u l=20u as=2p ad=2p ps=9u pd=9u
vref_c   ref_c  0 1.5
xref_c   IREF   ref_c  ref_s 0 sg13_hv_nmos w=4u l=2u as=2p ad=2p ps=9u pd=9u
cref_pin IREF   0 2p

* Controls
* Each control is high from NAME_on to NAME_off and from NAME_on2 to NAME_off2
* (0 is high from the start, 10 s is never), and also from NAME_each_on to
* NAME_each_off in every period of t_each, with 5 ns edges through 1 kOhm, as
* the kit buffers drive them.
.param t_never = 10
.param t_each  = {4*t_never}

.param chg1_on = {t_never} chg1_off = {2*t_never} chg1_on2 = {3*t_never} chg1_off2 = {4*t_never}
.param chg2_on = {t_never} chg2_off = {2*t_never} chg2_on2 = {3*t_never} chg2_off2 = {4*t_never}
.param cs_run_on = {t_never} cs_run_off = {2*t_never} cs_run_on2 = {3*t_never} cs_run_off2 = {4*t_never}
.param rel1_on = {t_never} rel1_off = {2*t_never} rel1_on2 = {3*t_never} rel1_off2 = {4*t_never}
.param rel2_on = {t_never} rel2_off = {2*t_never} rel2_on2 = {3*t_never} rel2_off2 = {4*t_never}
.param reli_on = {t_never} reli_off = {2*t_never} reli_on2 = {3*t_never} reli_off2 = {4*t_never}
.param sel1_on = {t_never} sel1_off = {2*t_never} sel1_on2 = {3*t_never} sel1_off2 = {4*t_never}
.param sel2_on = {t_never} sel2_off = {2*t_never} sel2_on2 = {3*t_never} sel2_off2 = {4*t_never}
.param en_on = {t_never} en_off = {2*t_never} en_on2 = {3*t_never} en_off2 = {4*t_never}
.param hi_on = {t_never} hi_off = {2*t_never} hi_on2 = {3*t_never} hi_off2 = {4*t_never}
.param rm_away_on = {t_never} rm_away_off = {2*t_never} rm_away_on2 = {3*t_never} rm_away_off2 = {4*t_never}
.param rm_out_on = {t_never} rm_out_off = {2*t_never} rm_out_on2 = {3*t_never} rm_out_off2 = {4*t_never}
.param rm_dump_on = {t_never} rm_dump_off = {2*t_never} rm_dump_on2 = {3*t_never} rm_dump_off2 = {4*t_never}
.param sk_out_on = {t_never} sk_out_off = {2*t_never} sk_out_on2 = {3*t_never} sk_out_off2 = {4*t_never}
.param sk_run_on = {t_never} sk_run_off = {2*t_never} sk_run_on2 = {3*t_never} sk_run_off2 = {4*t_never}
.param dis_off_on = {t_never} dis_off_off = {2*t_never} dis_off_on2 = {3*t_never} dis_off_off2 = {4*t_never}

.param chg1_each_on = {t_never} chg1_each_off = {2*t_never}
.param chg2_each_on = {t_never} chg2_each_off = {2*t_never}
.param cs_run_each_on = {t_never} cs_run_each_off = {2*t_never}
.param rel1_each_on = {t_never} rel1_each_off = {2*t_never}
.param rel2_each_on = {t_never} rel2_each_off = {2*t_never}
.param reli_each_on = {t_never} reli_each_off = {2*t_never}
.param sel1_each_on = {t_never} sel1_each_off = {2*t_never}
.param sel2_each_on = {t_never} sel2_each_off = {2*t_never}
.param en_each_on = {t_never} en_each_off = {2*t_never}
.param hi_each_on = {t_never} hi_each_off = {2*t_never}
.param rm_away_each_on = {t_never} rm_away_each_off = {2*t_never}
.param rm_out_each_on = {t_never} rm_out_each_off = {2*t_never}
.param rm_dump_each_on = {t_never} rm_dump_each_off = {2*t_never}
.param sk_out_each_on = {t_never} sk_out_each_off = {2*t_never}
.param sk_run_each_on = {t_never} sk_run_each_off = {2*t_never}
.param dis_off_each_on = {t_never} dis_off_each_off = {2*t_never}

vchg1     chg1_s chg1_r pwl(0 {vdd_logic*(chg1_on <= 0)} {max(chg1_on, 1n)} {vdd_logic*(chg1_on <= 0)}
+ {max(chg1_on, 1n) + 5n} {vdd_logic} {chg1_off} {vdd_logic} {chg1_off + 5n} 0
+ {chg1_on2} 0 {chg1_on2 + 5n} {vdd_logic} {chg1_off2} {vdd_logic} {chg1_off2 + 5n} 0)
vchg1_r   chg1_r 0 pulse(0 {vdd_logic} {chg1_each_on} 5n 5n {chg1_each_off - chg1_each_on - 5n} {t_each})
rchg1     chg1_s chg1 1k
vchg2     chg2_s chg2_r pwl(0 {vdd_logic*(chg2_on <= 0)} {max(chg2_on, 1n)} {vdd_logic*(chg2_on <= 0)}
+ {max(chg2_on, 1n) + 5n} {vdd_logic} {chg2_off} {vdd_logic} {chg2_off + 5n} 0
+ {chg2_on2} 0 {chg2_on2 + 5n} {vdd_logic} {chg2_off2} {vdd_logic} {chg2_off2 + 5n} 0)
vchg2_r   chg2_r 0 pulse(0 {vdd_logic} {chg2_each_on} 5n 5n {chg2_each_off - chg2_each_on - 5n} {t_each})
rchg2     chg2_s chg2 1k
vcs_run   cs_run_s cs_run_r pwl(0 {vdd_logic*(cs_run_on <= 0)} {max(cs_run_on, 1n)} {vdd_logic*(cs_run_on <= 0)}
+ {max(cs_run_on, 1n) + 5n} {vdd_logic} {cs_run_off} {vdd_logic} {cs_run_off + 5n} 0
+ {cs_run_on2} 0 {cs_run_on2 + 5n} {vdd_logic} {cs_run_off2} {vdd_logic} {cs_run_off2 + 5n} 0)
vcs_run_r cs_run_r 0 pulse(0 {vdd_logic} {cs_run_each_on} 5n 5n {cs_run_each_off - cs_run_each_on - 5n} {t_each})
rcs_run   cs_run_s cs_run 1k
vrel1     rel1_s rel1_r pwl(0 {vdd_logic*(rel1_on <= 0)} {max(rel1_on, 1n)} {vdd_logic*(rel1_on <= 0)}
+ {max(rel1_on, 1n) + 5n} {vdd_logic} {rel1_off} {vdd_logic} {rel1_off + 5n} 0
+ {rel1_on2} 0 {rel1_on2 + 5n} {vdd_logic} {rel1_off2} {vdd_logic} {rel1_off2 + 5n} 0)
vrel1_r   rel1_r 0 pulse(0 {vdd_logic} {rel1_each_on} 5n 5n {rel1_each_off - rel1_each_on - 5n} {t_each})
rrel1     rel1_s rel1 1k
vrel2     rel2_s rel2_r pwl(0 {vdd_logic*(rel2_on <= 0)} {max(rel2_on, 1n)} {vdd_logic*(rel2_on <= 0)}
+ {max(rel2_on, 1n) + 5n} {vdd_logic} {rel2_off} {vdd_logic} {rel2_off + 5n} 0
+ {rel2_on2} 0 {rel2_on2 + 5n} {vdd_logic} {rel2_off2} {vdd_logic} {rel2_off2 + 5n} 0)
vrel2_r   rel2_r 0 pulse(0 {vdd_logic} {rel2_each_on} 5n 5n {rel2_each_off - rel2_each_on - 5n} {t_each})
rrel2     rel2_s rel2 1k
vreli     reli_s reli_r pwl(0 {vdd_logic*(reli_on <= 0)} {max(reli_on, 1n)} {vdd_logic*(reli_on <= 0)}
+ {max(reli_on, 1n) + 5n} {vdd_logic} {reli_off} {vdd_logic} {reli_off + 5n} 0
+ {reli_on2} 0 {reli_on2 + 5n} {vdd_logic} {reli_off2} {vdd_logic} {reli_off2 + 5n} 0)
vreli_r   reli_r 0 pulse(0 {vdd_logic} {reli_each_on} 5n 5n {reli_each_off - reli_each_on - 5n} {t_each})
rreli     reli_s reli 1k
vsel1     sel1_s sel1_r pwl(0 {vdd_logic*(sel1_on <= 0)} {max(sel1_on, 1n)} {vdd_logic*(sel1_on <= 0)}
+ {max(sel1_on, 1n) + 5n} {vdd_logic} {sel1_off} {vdd_logic} {sel1_off + 5n} 0
+ {sel1_on2} 0 {sel1_on2 + 5n} {vdd_logic} {sel1_off2} {vdd_logic} {sel1_off2 + 5n} 0)
vsel1_r   sel1_r 0 pulse(0 {vdd_logic} {sel1_each_on} 5n 5n {sel1_each_off - sel1_each_on - 5n} {t_each})
rsel1     sel1_s sel1 1k
vsel2     sel2_s sel2_r pwl(0 {vdd_logic*(sel2_on <= 0)} {max(sel2_on, 1n)} {vdd_logic*(sel2_on <= 0)}
+ {max(sel2_on, 1n) + 5n} {vdd_logic} {sel2_off} {vdd_logic} {sel2_off + 5n} 0
+ {sel2_on2} 0 {sel2_on2 + 5n} {vdd_logic} {sel2_off2} {vdd_logic} {sel2_off2 + 5n} 0)
vsel2_r   sel2_r 0 pulse(0 {vdd_logic} {sel2_each_on} 5n 5n {sel2_each_off - sel2_each_on - 5n} {t_each})
rsel2     sel2_s sel2 1k
ven       en_s en_r pwl(0 {vdd_logic*(en_on <= 0)} {max(en_on, 1n)} {vdd_logic*(en_on <= 0)}
+ {max(en_on, 1n) + 5n} {vdd_logic} {en_off} {vdd_logic} {en_off + 5n} 0
+ {en_on2} 0 {en_on2 + 5n} {vdd_logic} {en_off2} {vdd_logic} {en_off2 + 5n} 0)
ven_r     en_r 0 pulse(0 {vdd_logic} {en_each_on} 5n 5n {en_each_off - en_each_on - 5n} {t_each})
ren       en_s en 1k
vhi       hi_s hi_r pwl(0 {vdd_logic*(hi_on <= 0)} {max(hi_on, 1n)} {vdd_logic*(hi_on <= 0)}
+ {max(hi_on, 1n) + 5n} {vdd_logic} {hi_off} {vdd_logic} {hi_off + 5n} 0
+ {hi_on2} 0 {hi_on2 + 5n} {vdd_logic} {hi_off2} {vdd_logic} {hi_off2 + 5n} 0)
vhi_r     hi_r 0 pulse(0 {vdd_logic} {hi_each_on} 5n 5n {hi_each_off - hi_each_on - 5n} {t_each})
rhi       hi_s hi 1k
vrm_away  rm_away_s rm_away_r pwl(0 {vdd_logic*(rm_away_on <= 0)} {max(rm_away_on, 1n)} {vdd_logic*(rm_away_on <= 0)}
+ {max(rm_away_on, 1n) + 5n} {vdd_logic} {rm_away_off} {vdd_logic} {rm_away_off + 5n} 0
+ {rm_away_on2} 0 {rm_away_on2 + 5n} {vdd_logic} {rm_away_off2} {vdd_logic} {rm_away_off2 + 5n} 0)
vrm_away_r rm_away_r 0 pulse(0 {vdd_logic} {rm_away_each_on} 5n 5n {rm_away_each_off - rm_away_each_on - 5n} {t_each})
rrm_away  rm_away_s rm_away 1k
vrm_out   rm_out_s rm_out_r pwl(0 {vdd_logic*(rm_out_on <= 0)} {max(rm_out_on, 1n)} {vdd_logic*(rm_out_on <= 0)}
+ {max(rm_out_on, 1n) + 5n} {vdd_logic} {rm_out_off} {vdd_logic} {rm_out_off + 5n} 0
+ {rm_out_on2} 0 {rm_out_on2 + 5n} {vdd_logic} {rm_out_off2} {vdd_logic} {rm_out_off2 + 5n} 0)
vrm_out_r rm_out_r 0 pulse(0 {vdd_logic} {rm_out_each_on} 5n 5n {rm_out_each_off - rm_out_each_on - 5n} {t_each})
rrm_out   rm_out_s rm_out 1k
vrm_dump   rm_dump_s rm_dump_r pwl(0 {vdd_logic*(rm_dump_on <= 0)} {max(rm_dump_on, 1n)} {vdd_logic*(rm_dump_on <= 0)}
+ {max(rm_dump_on, 1n) + 5n} {vdd_logic} {rm_dump_off} {vdd_logic} {rm_dump_off + 5n} 0
+ {rm_dump_on2} 0 {rm_dump_on2 + 5n} {vdd_logic} {rm_dump_off2} {vdd_logic} {rm_dump_off2 + 5n} 0)
vrm_dump_r rm_dump_r 0 pulse(0 {vdd_logic} {rm_dump_each_on} 5n 5n {rm_dump_each_off - rm_dump_each_on - 5n} {t_each})
rrm_dump   rm_dump_s rm_dump 1k
vsk_out   sk_out_s sk_out_r pwl(0 {vdd_logic*(sk_out_on <= 0)} {max(sk_out_on, 1n)} {vdd_logic*(sk_out_on <= 0)}
+ {max(sk_out_on, 1n) + 5n} {vdd_logic} {sk_out_off} {vdd_logic} {sk_out_off + 5n} 0
+ {sk_out_on2} 0 {sk_out_on2 + 5n} {vdd_logic} {sk_out_off2} {vdd_logic} {sk_out_off2 + 5n} 0)
vsk_out_r sk_out_r 0 pulse(0 {vdd_logic} {sk_out_each_on} 5n 5n {sk_out_each_off - sk_out_each_on - 5n} {t_each})
rsk_out   sk_out_s sk_out 1k
vsk_run   sk_run_s sk_run_r pwl(0 {vdd_logic*(sk_run_on <= 0)} {max(sk_run_on, 1n)} {vdd_logic*(sk_run_on <= 0)}
+ {max(sk_run_on, 1n) + 5n} {vdd_logic} {sk_run_off} {vdd_logic} {sk_run_off + 5n} 0
+ {sk_run_on2} 0 {sk_run_on2 + 5n} {vdd_logic} {sk_run_off2} {vdd_logic} {sk_run_off2 + 5n} 0)
vsk_run_r sk_run_r 0 pulse(0 {vdd_logic} {sk_run_each_on} 5n 5n {sk_run_each_off - sk_run_each_on - 5n} {t_each})
rsk_run   sk_run_s sk_run 1k
vdis_off  dis_off_s dis_off_r pwl(0 {vdd_logic*(dis_off_on <= 0)} {max(dis_off_on, 1n)} {vdd_logic*(dis_off_on <= 0)}
+ {max(dis_off_on, 1n) + 5n} {vdd_logic} {dis_off_off} {vdd_logic} {dis_off_off + 5n} 0
+ {dis_off_on2} 0 {dis_off_on2 + 5n} {vdd_logic} {dis_off_off2} {vdd_logic} {dis_off_off2 + 5n} 0)
vdis_off_r dis_off_r 0 pulse(0 {vdd_logic} {dis_off_each_on} 5n 5n {dis_off_each_off - dis_off_each_on - 5n} {t_each})
rdis_off  dis_off_s dis_off 1k

* Supply monitor and level shifters
xmon VDD VDDL 0 force vddl_monitor
xls_chg1     VDD VDDL 0 chg1     force chg1_h     chg1_hb     level_shifter
xls_chg2     VDD VDDL 0 chg2     force chg2_h     chg2_hb     level_shifter
xls_cs_run   VDD VDDL 0 cs_run   force cs_run_h   cs_run_hb   level_shifter
xls_rel1     VDD VDDL 0 rel1     force rel1_h     rel1_hb     level_shifter
xls_rel2     VDD VDDL 0 rel2     force rel2_h     rel2_hb     level_shifter
xls_reli     VDD VDDL 0 reli     force reli_h     reli_hb     level_shifter
xls_sel1     VDD VDDL 0 sel1     force sel1_h     sel1_hb     level_shifter
xls_sel2     VDD VDDL 0 sel2     force sel2_h     sel2_hb     level_shifter
xls_en       VDD VDDL 0 en       force en_h       en_hb       level_shifter
xls_hi       VDD VDDL 0 hi       force hi_h       hi_hb       level_shifter
xls_rm_away  VDD VDDL 0 rm_away  force rm_away_h  rm_away_hb  level_shifter
xls_rm_out   VDD VDDL 0 rm_out   force rm_out_h   rm_out_hb   level_shifter
xls_rm_dump   VDD VDDL 0 rm_dump   force rm_dump_h   rm_dump_hb   level_shifter
xls_sk_out   VDD VDDL 0 sk_out   force sk_out_h   sk_out_hb   level_shifter
xls_sk_run   VDD VDDL 0 sk_run   force sk_run_h   sk_run_hb   level_shifter
xls_dis_off  VDD VDDL 0 dis_off  force dis_off_h  dis_off_hb  level_shifter

* Analog blocks
* I1 is read by vm_id between M1 and the range-mirror diode, I2 by vm_sink
* between the range mirror and the sink diode.
xcore VDD 0 IREF vhold chg1_h chg1_hb chg2_h chg2_hb cs_run_h cs_run_hb
+ rel1_h rel1_hb rel2_h rel2_hb reli_h reli_hb sel1_h sel1_hb sel2_h sel2_hb ctdac_core
xbias VDD 0 IREF vbnc 0 VDD bias_gen
xvi   VDD 0 IREF vhold id_vi en_h en_hb vi_gate vi_gate 0 VDD vi_converter
vm_id id id_vi 0
xrm   VDD 0 id OUT sink_rm hi_h hi_hb rm_away_h rm_away_hb rm_out_h rm_out_hb
+ rm_dump_h rm_dump_hb en_hb 0 VDD range_mirror
vm_sink sink_rm sink_in 0
xout  VDD 0 vbnc sink_in OUT RET sk_out_h sk_out_hb sk_run_h sk_run_hb dis_off_h dis_off_hb en_h output_stage

* Wire loads, as in stim_analog
xcw_vhold   vhold   0 cparasitic c=20f
xcw_id      id      0 cparasitic c=30f
xcw_sink_in sink_in 0 cparasitic c=50f
xcw_vbnc    vbnc    0 cparasitic c=20f
xcw_out     OUT     0 cparasitic c=100f
xcw_force   force   0 cparasitic c=50f

* Electrode load, as in the channel benches
* The pads are added by the ratio bench alone, whose current flows through
* OUT. In the other block benches OUT carries nothing, and the pad's diodes
* were where the V-to-I runs stopped at their smallest step (design notes,
* section 35).
rload OUT RET 1k
rret  RET mid 100
vmid  mid 0 {vdd/2}

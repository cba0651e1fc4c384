* ----------------------------------------------------------------------------
* stim_analog.sp  analog channel with its level shifters
* ----------------------------------------------------------------------------
.subckt stim_analog VDD VDDL VSS IREF OUT RET
+ chg1 chg2 cs_run rel1 rel2 reli sel1 sel2 en hi rm_away rm_out rm_dump sk_out sk_run dis_off pd

* Supply monitor
xmon VDD VDDL VSS force vddl_monitor

* Level shifters
xls_chg1     VDD VDDL VSS chg1     force chg1_h     chg1_hb    level_shifter
xls_chg2     VDD VDDL VSS chg2     force chg2_h     chg2_hb    level_shifter
xls_cs_run   VDD VDDL VSS cs_run   force cs_run_h   cs_run_hb  level_shifter
xls_rel1     VDD VDDL VSS rel1     force rel1_h     rel1_hb    level_shifter
xls_rel2     VDD VDDL VSS rel2     force rel2_h     rel2_hb    level_shifter
xls_reli     VDD VDDL VSS reli     force reli_h     reli_hb    level_shifter
xls_sel1     VDD VDDL VSS sel1     force sel1_h     sel1_hb    level_shifter
xls_sel2     VDD VDDL VSS sel2     force sel2_h     sel2_hb    level_shifter
xls_en       VDD VDDL VSS en       force en_h       en_hb      level_shifter
xls_hi       VDD VDDL VSS hi       force hi_h       hi_hb      level_shifter
xls_rm_away  VDD VDDL VSS rm_away  force rm_away_h  rm_away_hb level_shifter
xls_rm_out   VDD VDDL VSS rm_out   force rm_out_h   rm_out_hb  level_shifter
xls_rm_dump   VDD VDDL VSS rm_dump   force rm_dump_h   rm_dump_hb  level_shifter
xls_sk_out   VDD VDDL VSS sk_out   force sk_out_h   sk_out_hb  level_shifter
xls_sk_run   VDD VDDL VSS sk_run   force sk_run_h   sk_run_hb  level_shifter
xls_dis_off  VDD VDDL VSS dis_off  force dis_off_h  dis_off_hb level_shifter
xls_pd       VDD VDDL VSS pd       force pd_h       pd_hb      level_shifter

* Charging source and hold capacitors
xcore VDD VSS IREF vhold chg1_h chg1_hb chg2_h chg2_hb cs_run_h cs_run_hb
+ rel1_h rel1_hb rel2_h rel2_hb reli_h reli_hb sel1_h sel1_hb sel2_h sel2_hb ctdac_core

* Bias
xbias VDD VSS IREF vbnc pd_h pd_hb bias_gen

* V-to-I converter
xvi VDD VSS IREF vhold id en_h en_hb vi_gate vi_gate pd_h pd_hb vi_converter

* Range mirror and output stage
xrm VDD VSS id OUT sink_in hi_h hi_hb rm_away_h rm_away_hb rm_out_h rm_out_hb
+ rm_dump_h rm_dump_hb en_hb pd_h pd_hb range_mirror
xout VDD VSS vbnc sink_in OUT RET sk_out_h sk_out_hb
+ sk_run_h sk_run_hb dis_off_h dis_off_hb en_h output_stage

* Wire loads
xcw_vhold vhold VSS cparasitic c=20f
xcw_id id VSS cparasitic c=30f
xcw_sink_in sink_in VSS cparasitic c=50f
xcw_vbnc vbnc VSS cparasitic c=20f
xcw_out OUT VSS cparasitic c=100f
xcw_force force VSS cparasitic c=50f

.ends stim_analog

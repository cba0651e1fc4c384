* ----------------------------------------------------------------------------
* bias_gen.sp  sink cascode bias from the reference
* ----------------------------------------------------------------------------

.subckt bias_gen VDD VSS IREF vbnc pd pd_b

xmp    vbnc      IREF      VDD       VDD       sg13_hv_pmos w=8u l=8u as=4p ad=4p ps=17u pd=17u  $ 3.3x the 3u/10u reference diode, about 0.8 uA
xmn    vbnc      vbnc      VSS       VSS       sg13_hv_nmos w=1u l=36u as=0.5p ad=0.5p ps=3u pd=3u  $ long diode sets vbnc for the sink cascodes
xcd    vbnc      VSS       cap_cmim w=100u l=100u  $ about 15 pF, ten times the two sink cascode gates
xwvb   vbnc      VSS       cparasitic c=5f

.ends bias_gen

* ----------------------------------------------------------------------------
* bias_gen.sp  sink cascode bias from the reference
* ----------------------------------------------------------------------------

.subckt bias_gen VDD VSS IREF vbnc pd pd_b

xmp    top       IREF      VDD       VDD       sg13_hv_pmos w=8u l=8u as=4p ad=4p ps=17u pd=17u  $ 3.3x the 3u/10u reference diode, about 0.8 uA
xmn    vbnc      vbnc      foot      VSS       sg13_hv_nmos w=1u l=36u as=0.5p ad=0.5p ps=3u pd=3u  $ long diode sets vbnc for the sink cascodes

* ---- power-down -----------------------------------------------------------
* In low-power idle the branch is cut at both ends and vbnc is held at VDD, so
* the sink cascodes stay fully on and the sink diode keeps its small bias. From
* VDD the diode brings vbnc down in tens of microseconds at WAKE.
xoffp  vbnc      pd        top       VDD       sg13_hv_pmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u  $ a few mV at 0.8 uA
xoffn  foot      pd_b      VSS       VSS       sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u  $ a few mV at 0.8 uA
xhold  vbnc      pd_b      VDD       VDD       sg13_hv_pmos w=1u l=0.45u as=0.5p ad=0.5p ps=3u pd=3u  $ holds vbnc at VDD, pA when off
xcd    vbnc      VSS       cap_cmim w=100u l=100u  $ about 15 pF, ten times the two sink cascode gates
xwvb   vbnc      VSS       cparasitic c=5f
xwtop  top       VSS       cparasitic c=2f
xwfoot foot      VSS       cparasitic c=2f

.ends bias_gen

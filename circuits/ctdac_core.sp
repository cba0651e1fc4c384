* ----------------------------------------------------------------------------
* ctdac_core.sp  charging source and hold capacitor pair
* ----------------------------------------------------------------------------

.subckt ctdac_core VDD VSS IREF vhold chg1 chg1_b chg2 chg2_b cs_run cs_run_b
+ rel1 rel1_b rel2 rel2_b reli reli_b sel1 sel1_b sel2 sel2_b

* ----------------------------------------------------------------------------
* Reference diode and charging source
* ----------------------------------------------------------------------------

* Junction areas are those drawn, with 0.34 um of diffusion at each side.

* reference diode, two halves around the source pair and xbias_src
xref_a    IREF   IREF  VDD VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ W/L 0.3 in all, moderate inversion and 30 um2 for matching
xref_b    IREF   IREF  VDD VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ second half of the diode

* 1:1 source
xsource_a mirror IREF  VDD VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copies xref_a
xsource_b mirror IREF  VDD VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ copies xref_b
xcascode  charge casc  mirror VDD sg13_hv_pmos w=3u l=3u as=1.02p ad=1.02p ps=6.68u pd=6.68u $ long L for gm*ro above 1.3 GOhm

* ----------------------------------------------------------------------------
* Cascode bias
* ----------------------------------------------------------------------------

* The stack puts casc two gate drops below VDD, so the source drain sits
* at the reference diode voltage and the 1:1 ratio holds over the hold range.
xbias_src  nbias  IREF  VDD   VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ half a diode, 125 nA
xbias_diode nbias nbias VSS   VSS sg13_hv_nmos w=1u   l=10u as=0.5p  ad=0.5p  ps=3u pd=3u $ long L, low current density
xbias_sink casc   nbias VSS   VSS sg13_hv_nmos w=1u   l=10u as=0.5p  ad=0.5p  ps=3u pd=3u $ same as xbias_diode, 125 nA
xbias_top  stack  stack VDD   VDD sg13_hv_pmos w=1.5u l=10u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ same current density as the reference diode
xbias_low  casc   casc  stack VDD sg13_hv_pmos w=1.5u l=3u  as=0.75p ad=0.75p ps=4u pd=4u $ same current density as xcascode

* ----------------------------------------------------------------------------
* Steering
* ----------------------------------------------------------------------------

* The dump switch is weak on purpose. Its edge overlaps the falling charge
* switch edge, and a strong dump would drain the held capacitor meanwhile.
xdump      charge cs_run_b VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 110 kOhm, 27 mV at 250 nA

* Charge switches are NMOS, so every switch that touches a held node leaks
* downward and the source node never drives a held capacitor through a well.
xcharge1   charge chg1 c1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 250 nA only, small for leakage
xcharge1_d c1 chg1_b c1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half width of xcharge1
xcharge2   charge chg2 c2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xcharge1
xcharge2_d c2 chg2_b c2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half width of xcharge2

* ----------------------------------------------------------------------------
* Hold capacitors
* ----------------------------------------------------------------------------

* eight equal units each, 45.59 um square gives 3.125 pF with perimeter
xc1_1 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_2 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_3 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_4 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_5 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_6 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_7 c1 VSS cap_cmim w=45.59u l=45.59u
xc1_8 c1 VSS cap_cmim w=45.59u l=45.59u

xc2_1 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_2 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_3 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_4 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_5 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_6 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_7 c2 VSS cap_cmim w=45.59u l=45.59u
xc2_8 c2 VSS cap_cmim w=45.59u l=45.59u

* ----------------------------------------------------------------------------
* Reset and select switches
* ----------------------------------------------------------------------------

* The OTA input is released a clock before each select. Both switches are
* kept weak, so their edges cost the held capacitor little charge. A select
* switch takes its whole channel charge from the held capacitor when it turns
* on, so its dummy returns about that much, not half (a half-size dummy left
* 0.14 mV to 0.25 mV on the capacitor, 0.2 to 0.4 LSB).

xreset1    c1 rel1_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ about 1.6 kOhm, 25 pF cleared in 1 us at ss
xreset1_d  c1 rel1   c1  VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half width of xreset1
xselect1   c1 sel1 vhold VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, see the note above
xselect1_d c1 sel1_b c1  VSS sg13_hv_nmos w=0.3u l=3.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ pedestal within 0.03 LSB at tt, ss and ff

xreset2    c2 rel2_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xreset1
xreset2_d  c2 rel2   c2  VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ half width of xreset2
xselect2   c2 sel2 vhold VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xselect1
xselect2_d c2 sel2_b c2  VSS sg13_hv_nmos w=0.3u l=3.6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ as xselect1_d

xreset_in   vhold reli_b VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 20 kOhm, clears the OTA input within one clock
xreset_in_d vhold reli vhold VSS sg13_hv_nmos w=0.3u l=1u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ half the gate area of xreset_in

* ----------------------------------------------------------------------------
* Cascode bias decoupling
* ----------------------------------------------------------------------------

* The bias branch runs at 125 nA, so edges coupled in through the OTA and sink
* turn-on would otherwise move casc for microseconds.
xcasc_dc  casc   VDD cap_cmim w=26u l=26u $ about 1 pF

.ends ctdac_core

* ----------------------------------------------------------------------------
* output_stage.sp  cascoded 1:1 sink, steering and discharge switch
* ----------------------------------------------------------------------------

.subckt output_stage VDD VSS vbnc sink_in out ret sk_out sk_out_b sk_run sk_run_b dis_off dis_off_b en

* ---- matched pair --------------------------------------------------------
xmi    si        sink_in   VSS       VSS       sg13_hv_nmos w=540u l=6u ng=54 as=116p ad=103p ps=635.2u pd=544.6u  $ W/L 90 and 3240 um2 for under 0.35% sigma at 47.7 uA
xmo    so        sink_in   VSS       VSS       sg13_hv_nmos w=540u l=6u ng=54 as=116p ad=103p ps=635.2u pd=544.6u  $ same as xmi

* ---- cascodes, gates held on vbnc ----------------------------------------
xci    sink_in   vbnc      si        VSS       sg13_hv_nmos w=400u l=0.8u ng=40 as=91p ad=76p ps=503.6u pd=403u  $ wide for headroom, L 0.8 um to cut DIBL
xco    n         vbnc      so        VSS       sg13_hv_nmos w=400u l=0.8u ng=40 as=91p ad=76p ps=503.6u pd=403u  $ same as xci

* ---- steering ------------------------------------------------------------
* Switches sit above the cascodes so that no gate is ever switched onto vbnc.
* n always has exactly one closed path, and OUT and the dump swap on one clock
* edge, so the sink never pulls n to VSS.
xso    out       sk_out    n         VSS       sg13_hv_nmos w=60u l=0.45u ng=6 as=15.9p ad=11.4p ps=92.12u pd=61.52u  $ about 50 mV drop at 585 uA
xsdn   n         sk_run_b  dump      VSS       sg13_hv_nmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ carries full scale, where the dump sits near 1 V at ss
xsdp   n         sk_run    dump      VDD       sg13_hv_pmos w=40u l=0.45u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ carries low currents, where the dump sits above 2 V

* ---- dump ----------------------------------------------------------------
* Two stacked diodes from VDD carry the dumped current, so the dump sits near
* OUT's level before the cathodic edge and draws nothing when the sink is off.
xdp1   dmid      dmid      VDD       VDD       sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  $ 1.4 V at 477 uA tt, 0.9 V at ss, above the sink headroom
xdp2   dump      dump      dmid      VDD       sg13_hv_pmos w=400u l=0.5u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  $ same as xdp1

* ---- bleed ---------------------------------------------------------------
* A small sink unit keeps the stack biased while the sink is on OUT, so the
* end edge of the phase meets the dump level of its start edge.
xmb    sb        sink_in   VSS       VSS       sg13_hv_nmos w=10u l=6u as=5p ad=5p ps=21u pd=21u  $ one finger of xmo, 1/54 of the sink
xbs    dump      en        sb        VSS       sg13_hv_nmos w=2u l=0.45u as=1p ad=1p ps=5u pd=5u  $ bleed switch, on with en

* ---- discharge switch -----------------------------------------------------
xdn    out       dis_off_b ret       VSS       sg13_hv_nmos w=10u l=0.45u as=5p ad=5p ps=21u pd=21u  $ with xdp about 300 Ohm near VDD/2
xdp    out       dis_off   ret       VDD       sg13_hv_pmos w=20u ng=2 l=0.45u as=10p ad=10p ps=41u pd=41u

* ---- wire loads ----------------------------------------------------------
xwsi   si        VSS       cparasitic c=5f
xwso   so        VSS       cparasitic c=5f
xwn    n         VSS       cparasitic c=5f
xwdump dump      VSS       cparasitic c=5f
xwdmid dmid      VSS       cparasitic c=2f
xwsb   sb        VSS       cparasitic c=2f

.ends output_stage

* ----------------------------------------------------------------------------
* output_stage.sp  cascoded 1:1 sink, steering and discharge switch
* ----------------------------------------------------------------------------

.subckt output_stage VDD VSS vbnc sink_in out ret sk_out sk_out_b sk_run sk_run_b dis_off dis_off_b

* ---- matched pair --------------------------------------------------------
xmi    si        sink_in   VSS       VSS       sg13_hv_nmos w=540u l=6u ng=54 as=116p ad=103p ps=635.2u pd=544.6u  $ W/L 90 and 3240 um2 for under 0.35% sigma at 47.7 uA
xmo    so        sink_in   VSS       VSS       sg13_hv_nmos w=540u l=6u ng=54 as=116p ad=103p ps=635.2u pd=544.6u  $ same as xmi

* ---- cascodes, gates held on vbnc ----------------------------------------
xci    sink_in   vbnc      si        VSS       sg13_hv_nmos w=400u l=0.8u ng=40 as=91p ad=76p ps=503.6u pd=403u  $ wide for headroom, L 0.8 um to cut DIBL
xco    n         vbnc      so        VSS       sg13_hv_nmos w=400u l=0.8u ng=40 as=91p ad=76p ps=503.6u pd=403u  $ same as xci

* ---- steering ------------------------------------------------------------
* Switches sit above the cascodes so that no gate is ever switched onto vbnc.
* The dump has its own line, so the sequencer can open it a clock before OUT closes
* and OUT never sees VDD through the two switches.
xso    out       sk_out    n         VSS       sg13_hv_nmos w=60u l=0.45u ng=6 as=15.9p ad=11.4p ps=92.12u pd=61.52u  $ about 50 mV drop at 585 uA
xsd    VDD       sk_run_b  n         VSS       sg13_hv_nmos w=60u l=0.45u ng=6 as=15.9p ad=11.4p ps=92.12u pd=61.52u  $ dump, same as xso

* ---- discharge switch -----------------------------------------------------
xdn    out       dis_off_b ret       VSS       sg13_hv_nmos w=10u l=0.45u as=5p ad=5p ps=21u pd=21u  $ with xdp about 300 Ohm near VDD/2
xdp    out       dis_off   ret       VDD       sg13_hv_pmos w=20u ng=2 l=0.45u as=10p ad=10p ps=41u pd=41u

* ---- wire loads ----------------------------------------------------------
xwsi   si        VSS       cparasitic c=5f
xwso   so        VSS       cparasitic c=5f
xwn    n         VSS       cparasitic c=5f

.ends output_stage

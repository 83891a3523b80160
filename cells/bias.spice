.subckt bias ENI ENB IVCO ILO IMIX IDRV VDD VSS

* REFERENCE
* The current is Vgs(xref)/R. At this density the rise of Vgs at the slow corners tracks the
* rise of rppd at wcs, and both fall together at ff with bcs, so the constant-gm spread is avoided.
xref core ref_gate VSS VSS sg13_lv_nmos w=6.6u l=1u m=1 as=2.24p ad=2.24p ps=13.88u pd=13.88u      ; 7.5 uA/um, Vgs 0.45 V tt
xfollow pgate follow_gate ref_gate VSS sg13_lv_nmos w=10u l=0.3u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 40 um keeps core below VDD - Vsd,sat at 1.08 V despite body effect
xres ref_gate VSS VSS rppd w=1u l=34.5u                                                            ; 9 kohm, 50 uA
xpdiode pgate pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u      ; 5 uA/um, gm/ID 9 at L 0.3 tt
xpcore core pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; as xpdiode
xcomp core VSS cap_cmim w=4u l=4u                                                                  ; 24 fF loop compensation

* LOOP PROBE
* Zero-valued in every bench but the stability bench, which breaks the loop here at the
* follower's gate and injects through vprobe and iprobe in turn.
vprobe follow_gate core dc 0 ac 0
iprobe VSS core dc 0 ac 0

* START-UP
* start rests at VDD, so the pull-down acts as soon as ENI rises, and stops once ref_gate is up.
xstartgate pgate ENI startup_source VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstartup startup_source start VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xstartcore ENI start core VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u   ; lifts core toward ENI - Vth
xsensepull start VSS VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u    ; weak pull-up, a few uA
xsense start ref_gate VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUTS
xoutvco IVCO pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 100 uA, twice xpdiode
xoutlo ILO pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 50 uA
xoutmix IMIX pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 100 uA
xoutdrv IDRV pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 200 uA

* SLEEP
xoffgate pgate ENI VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffcore core ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffref ref_gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffvco IVCO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xofflo ILO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffmix IMIX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xoffdrv IDRV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* WIRES
cwpgate pgate VSS 20f     ; 100 um of M2 along the output row
cwcore core VSS 3f
cwref ref_gate VSS 3f
cwstart start VSS 1f
cwstartup startup_source VSS 1f
cwvco IVCO VSS 10f        ; 50 um of M3 toward the block
cwlo ILO VSS 10f          ; 50 um of M3 toward the block
cwmix IMIX VSS 10f        ; 50 um of M3 toward the block
cwdrv IDRV VSS 10f        ; 50 um of M3 toward the block

.ends

.subckt bias ENI ENB IVCO ILO IMIX IDRV VDD VSS

* REFERENCE
* xref and the wide side (xwide and xsplit) share ref_gate at a current density ratio near 4,
* so xres carries their Delta-Vgs and its current rises with temperature. xload carries Vgs(xref),
* which falls with temperature and rises at ss, and xfollow brings that share into xpdiode too.
* Every term is a voltage over an rppd, so the reference moves as 1/R between the resistor corners.
xref core ref_gate VSS VSS sg13_lv_nmos w=10u l=0.5u m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u                    ; 20 uA at tt, 5 um2 keeps Vth sigma near 1.7 mV, 3 % of the Delta-Vgs
xwide pgate ref_gate degen VSS sg13_lv_nmos w=10u l=0.5u m=2 as=3.4p ad=3.4p ps=20.68u pd=20.68u                ; wide side into xpdiode
xsplit lowgate ref_gate degen VSS sg13_lv_nmos w=10u l=0.5u m=9 as=3.4p ad=3.4p ps=20.68u pd=20.68u             ; rest of the wide side, its current feeds the boost
xres degen VSS VSS rppd w=1u l=5u                                                                               ; about 1.3 kohm, 50 uA at tt
xfollow pgate follow_gate ref_gate VSS sg13_lv_nmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u        ; 40 um at L 0.5, core 0.35 V under VDD at ss_cold
xload ref_gate VSS VSS rppd w=0.5u l=55u                                                                        ; about 29 kohm, 10 uA at tt
xpdiode pgate pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u                    ; 20 uA at tt, each 5 um finger is the unit of the outputs
xpcore core pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u                      ; as xpdiode, so xref carries the whole diode current
xcomp core VSS cap_cmim w=4u l=4u                                                                               ; 24 fF loop compensation

* LOOP PROBE
* Zero-valued in every bench but the stability bench, which breaks the loop here at the
* follower's gate and injects through vprobe and iprobe in turn.
vprobe follow_gate core dc 0 ac 0
iprobe VSS core dc 0 ac 0

* START-UP
* start rests at VDD, so the pull-down acts as soon as ENI rises, and stops once ref_gate is up.
xstartgate pgate ENI startup_source VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; minimum, in series with xstartup
xstartup startup_source start VSS VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum, pulls pgate down until start falls
xstartcore ENI start core VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; lifts core toward ENI - Vth
xsensepull start VSS VDD VDD sg13_lv_pmos w=0.3u l=4u m=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                 ; weak pull-up, a few uA
xsense start ref_gate VSS VSS sg13_lv_nmos w=6u l=0.5u m=2 as=2.04p ad=2.04p ps=12.68u pd=12.68u                ; 12 um, so start falls below the working ref_gate of 0.23 V at ff_hot

* OUTPUTS
xoutvco IVCO pgate VDD VDD sg13_lv_pmos w=4.375u l=0.3u m=10 as=1.488p ad=1.488p ps=9.43u pd=9.43u              ; 8.75 units, 90 uA at tt
xoutlo ILO pgate VDD VDD sg13_lv_pmos w=4.5u l=0.3u m=5 as=1.53p ad=1.53p ps=9.68u pd=9.68u                     ; 4.5 units, 46 uA
xoutmix IMIX pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=9 as=1.7p ad=1.7p ps=10.68u pd=10.68u                     ; 9 units, 90 uA
xoutdrv IDRV pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=16 as=1.7p ad=1.7p ps=10.68u pd=10.68u                    ; 16 units, 165 uA

* LOW-SUPPLY BOOST
* The blocks' own mirrors lose current to headroom at 1.08 V, most at ss, and gain at 1.32 V.
* lowgate takes the xsplit current less twice the sense current (VDD - Vsg - Vgs)/R, and
* xlowdiode carries what is left. The two nearly cancel at tt, the sense current wins at 1.32 V
* and at ff 1.08 V hot, and at ss 1.08 V xlowdiode carries several uA. The sense resistor is
* rhigh, whose spread is over twice that of rppd, so the boost also grows at worst-case passives.
xsensetop sgate sgate VDD VDD sg13_lv_pmos w=1u l=0.5u m=10 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; ten 1 um fingers in weak inversion, as xlowsense
xsenseres sgate sensemid VSS rhigh w=0.5u l=5.935u                                                              ; about 16 kohm, 19 uA at tt
xsensebottom sensemid sensemid senseswitch VSS sg13_lv_nmos w=5.4u l=0.5u m=2 as=1.836p ad=1.836p ps=11.48u pd=11.48u ; weak inversion, as xsensetop
xsenseswitch senseswitch ENI VSS VSS sg13_lv_nmos w=2u l=0.13u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          ; cuts the sense branch in sleep
xlowsense lowgate sgate VDD VDD sg13_lv_pmos w=1u l=0.5u m=20 as=0.34p ad=0.34p ps=2.68u pd=2.68u               ; twice the sense current, a few uA short of xsplit at tt
xlowdiode lowgate lowgate VDD VDD sg13_lv_pmos w=1u l=0.3u m=2 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; 2.4 uA at tt, 10 to 11 uA at ss 1.08 V, L as the outputs
xboostvco IVCO lowgate VDD VDD sg13_lv_pmos w=1.05u l=0.3u m=10 as=0.357p ad=0.357p ps=2.78u pd=2.78u           ; 13 uA at tt, 58 uA at ss_cold for the VCO tail in triode
xboostlo ILO lowgate VDD VDD sg13_lv_pmos w=1u l=0.3u m=3 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; 4 uA at tt, 17 uA at ss_cold
xboostmix IMIX lowgate VDD VDD sg13_lv_pmos w=1.25u l=0.3u m=2 as=0.425p ad=0.425p ps=3.18u pd=3.18u            ; 3 uA at tt, the mixer tail in triode takes little more
xboostdrv IDRV lowgate VDD VDD sg13_lv_pmos w=1u l=0.3u m=26 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; 31 uA at tt, 140 uA at ss_cold, the driver carries the core's loss

* SLEEP
* Every node of the sense branch is held at VDD in sleep, so none is left to leakage when a
* bench solves its operating point before enable.
xofflow lowgate ENI VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; minimum, holds the boost gate at VDD
xoffsense sgate ENI VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; minimum, holds the sense gate at VDD
xoffswitch senseswitch ENI VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; minimum, holds the sense branch foot at VDD
xoffstart start ENI VDD VDD sg13_lv_pmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                   ; minimum, re-arms the start-up as soon as ENI falls
xoffgate pgate ENI VDD VDD sg13_lv_pmos w=2u l=0.13u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                    ; 2 um, clears pgate quickly when ENI falls
xoffcore core ENB VSS VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                     ; minimum, holds a gate node
xoffref ref_gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                  ; minimum, holds a gate node
xoffvco IVCO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; minimum, holds the block's mirror input low
xofflo ILO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                      ; as xoffvco
xoffmix IMIX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; as xoffvco
xoffdrv IDRV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u m=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                    ; as xoffvco

* WIRES
cwpgate pgate VSS 20f     ; 100 um of M2 along the output row
cwcore core VSS 3f
cwref ref_gate VSS 3f
cwdegen degen VSS 5f      ; 25 um of M1 under the pair
cwstart start VSS 1f
cwstartup startup_source VSS 1f
cwvco IVCO VSS 10f        ; 50 um of M3 toward the block
cwlo ILO VSS 10f          ; 50 um of M3 toward the block
cwmix IMIX VSS 10f        ; 50 um of M3 toward the block
cwdrv IDRV VSS 10f        ; 50 um of M3 toward the block
cwlow lowgate VSS 5f      ; 25 um of M2 along the boost outputs
cwsense sgate VSS 3f      ; 15 um of M2 to xlowsense

.ends

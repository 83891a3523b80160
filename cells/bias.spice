.subckt bias ENI ENB IVCO ILO IMIX IDRV VDD VSS

* REFERENCE
* The follower current is Vgs(xref)/R less what xinject feeds into ref_gate. xinject has its
* gate on ENB, so its share grows with VDD and at ff and shrinks at ss, against the blocks' own
* mirrors, which gain 15 to 25 % on the reference at 1.32 V. xref runs in weak inversion at half
* the follower current, so Vgs rises at ss_cold more than rppd does, and core stays low enough
* for xpcore to keep its gain at 1.08 V.
xref core ref_gate VSS VSS sg13_lv_nmos w=7.9u l=1u m=1 as=2.69p ad=2.69p ps=16.48u pd=16.48u      ; 3 uA/um at 25 uA, Vgs 0.34 V tt
xfollow pgate follow_gate ref_gate VSS sg13_lv_nmos w=10u l=0.3u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 40 um keeps core below VDD - Vsd,sat at 1.08 V despite body effect
xres ref_gate VSS VSS rppd w=1u l=22.6u                                                            ; about 5.9 kohm, 58 uA at tt
xinject ref_gate ENB VDD VDD sg13_lv_pmos w=0.3u l=1u as=0.1p ad=0.1p ps=1.28u pd=1.28u           ; about 8 uA at tt, a seventh of the resistor current
xpdiode pgate pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u      ; 5 uA/um, gm/ID 9 at L 0.3 tt
xpcore core pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u        ; half of xpdiode, see above
xcomp core VSS cap_cmim w=4u l=4u                                                                  ; 24 fF loop compensation

* LOOP PROBE
* Zero-valued in every bench but the stability bench, which breaks the loop here at the
* follower's gate and injects through vprobe and iprobe in turn.
vprobe follow_gate core dc 0 ac 0
iprobe VSS core dc 0 ac 0

* START-UP
* start rests at VDD, so the pull-down acts as soon as ENI rises, and stops once ref_gate is up.
xstartgate pgate ENI startup_source VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, in series with xstartup
xstartup startup_source start VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u    ; minimum, pulls pgate down until start falls
xstartcore ENI start core VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; lifts core toward ENI - Vth
xsensepull start VSS VDD VDD sg13_lv_pmos w=0.3u l=4u as=0.1p ad=0.1p ps=1.28u pd=1.28u              ; weak pull-up, a few uA
xsense start ref_gate VSS VSS sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u            ; 4 um at L 0.5 against the weak pull-up, so start falls below the working ref_gate

* OUTPUTS
xoutvco IVCO pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 100 uA, twice xpdiode
xoutlo ILO pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=2 as=1.7p ad=1.7p ps=10.68u pd=10.68u     ; 50 uA
xoutmix IMIX pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=4 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 100 uA
xoutdrv IDRV pgate VDD VDD sg13_lv_pmos w=5u l=0.3u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 200 uA

* LOW-SUPPLY BOOST
* At 1.08 V every block's mirror loses 15 to 20 % of its current on the reference to headroom,
* and the mixer tail, in triode there, hardly follows IMIX. Each branch therefore gets an extra
* share that flows only at low supply. xlowsink pulls a copy of the xref current out of lowgate,
* and xlowsense feeds in a current set by VDD - V(ref_gate). At 1.2 V and above xlowsense covers
* xlowsink and xlowdiode is nearly off. At 1.08 V and ss xlowsense is near its threshold, so
* xlowdiode carries the difference and the boost outputs add it to their branches. No loop passes
* through lowgate, so the reference loop and its probe are unchanged.
xlowsink lowgate ref_gate VSS VSS sg13_lv_nmos w=4u l=1u m=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u        ; half of xref, 12.5 uA
xlowsense lowgate ref_gate VDD VDD sg13_lv_pmos w=1u l=1u m=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u       ; covers xlowsink at tt, 60 % of it at 1.08 V ss
xlowdiode lowgate lowgate VDD VDD sg13_lv_pmos w=2u l=0.3u m=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; 5 uA at 1.08 V ss, 0.5 uA at tt, L as xpdiode
xboostvco IVCO lowgate VDD VDD sg13_lv_pmos w=2u l=0.3u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 30 uA at ss, the VCO tail's loss to headroom
xboostlo ILO lowgate VDD VDD sg13_lv_pmos w=2u l=0.3u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; 10 uA at ss, more would lower the LO common mode and starve the mixer
xboostmix IMIX lowgate VDD VDD sg13_lv_pmos w=2u l=0.3u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u         ; 10 uA at ss, the triode tail takes little more
xboostdrv IDRV lowgate VDD VDD sg13_lv_pmos w=2u l=0.3u m=12 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 60 uA at ss, the driver at its tt current and the core within 12 %

* SLEEP
xofflow lowgate ENI VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum, holds the boost gate at VDD
xoffgate pgate ENI VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; 2 um, clears pgate quickly when ENI falls
xoffcore core ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; minimum, holds a gate node
xoffref ref_gate ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      ; minimum, holds a gate node
xoffvco IVCO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; minimum, holds the block's mirror input low
xofflo ILO ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u          ; as xoffvco
xoffmix IMIX ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as xoffvco
xoffdrv IDRV ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; as xoffvco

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
cwlow lowgate VSS 5f      ; 25 um of M2 along the boost outputs

.ends

.subckt enable EN KEY ENI ENB KICK RST RSTB KEYON KEYOFF VDD VSS
* EN BUFFERS
xe1p e1 EN VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; light load on the EN input
xe1n e1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xe1p, equal edges
xe2p e2 e1 VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; FO3
xe2n e2 e1 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; half of xe2p
xe3p e3 e2 VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; FO4 into the ENI driver
xe3n e3 e2 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; half of xe3p
xobp ENB e2 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; 0.5 pF, 10-90 % edge 143 ps at ss_hot
xobn ENB e2 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; half of xobp
xoip ENI e3 VDD VDD sg13_lv_pmos w=48u l=0.13u ng=8 as=10.92p ad=9.12p ps=63.64u pd=51.04u  ; same as ob
xoin ENI e3 VSS VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; half of xoip

* KICK
* Two RC sections behind a private driver. Each capacitor is discharged by an
* e1-gated NMOS, so a short EN low still restarts every delay from zero.
xk0p k0 e1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; private driver, keeps the ENB load out of the delay
xk0n k0 e1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xk0p
xrk1 k0 k1 VSS rppd w=0.5e-6 l=17e-6  ; 8.8 kohm
xck1 k1 VSS cap_cmim w=14e-6 l=14e-6  ; 294 fF, RC about 2.6 ns
xzk1 k1 e1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; discharge in sleep
* The detectors are PMOS-heavy and trip near 0.65 VDD. That threshold follows VDD less
* the PMOS threshold and moves against the RC corners, which narrows the kick
* to 3.15 ns (ff_hot) through 4.84 ns (ss_cold).
xk2p k2 k1 VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; detector, trips near 0.65 VDD
xk2n k2 k1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; weak pull-down sets the 0.65 VDD trip
xk3p k3 k2 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; squares the edge, drives the second RC
xk3n k3 k2 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xk3p
xrk2 k3 k4 VSS rppd w=0.5e-6 l=6e-6  ; 3.1 kohm, pulse 0.30 to 0.49 ns wide
xck2 k4 VSS cap_cmim w=4.5e-6 l=4.5e-6  ; 30 fF
xzk2 k4 e1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; discharge in sleep
xk5p k5 k4 VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same as k2
xk5n k5 k4 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as xk2n
xkp1 kb k3 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND3 of k3, k5 and e2
xkp2 kb k5 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as kp1
xkp3 kb e2 VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as kp1
xkn1 kb k3 kc VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; series of three
xkn2 kc k5 kd VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as kn1
xkn3 kd e2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as kn1
xkop KICK kb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; 5 fF of kick gate plus wire
xkon KICK kb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xkop

* RELEASE
xr0p r0 e1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; private driver, same as k0
xr0n r0 e1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xr0p
xrr1 r0 r1 VSS rppd w=0.5e-6 l=32.5e-6  ; 16.9 kohm
xcr1 r1 VSS cap_cmim w=20e-6 l=20e-6  ; 600 fF, RC about 10.1 ns
xzr1 r1 e1 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; empties the 600 fF inside a 3 ns sleep at ss_cold
xr2p r2 r1 VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; same as k2, release 10.2 ns (ff_hot) to 13.6 ns (ss_hot)
xr2n r2 r1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u  ; as xk2n
xr3p r3 r2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; squares the edge
xr3n r3 r2 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xr3p
* RST rises with EN at once and falls only when both e2 and the delayed copy are high.
xrp1 r4 e2 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND of e2 and r3
xrp2 r4 r3 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as rp1
xrn1 r4 e2 r5 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as rp1
xrn2 r5 r3 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as rp1
xr6p r6 r4 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; FO3
xr6n r6 r4 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xr6p
xorstp RST r6 VDD VDD sg13_lv_pmos w=16u l=0.13u as=5.44p ad=5.44p ps=32.68u pd=32.68u  ; about 100 fF of reset gates and wire
xorstn RST r6 VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; half of xorstp
xorsbp RSTB r4 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; light load
xorsbn RSTB r4 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half of xorsbp

* KEY GATE
xgp1 g1 KEY VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; NAND of KEY and r6, drives 45 fF of output gates
xgp2 g1 r6 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as gp1
xgn1 g1 KEY g2 VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as gp1, two in series
xgn2 g2 r6 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as gn1
xg3p g3 g1 VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; FO3 into the KEYOFF driver
xg3n g3 g1 VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; half of xg3p
* KEYON carries the four series gates of the key switch, 96 um or about 130 fF with the
* wires, so its driver is three times the KEYOFF driver, whose shunt and clamps are 16 um.
xoknp KEYON g1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; 160 fF of switch gates and wire, 10-90 % edge 125 ps at tt
xoknn KEYON g1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u  ; half of xoknp
xokfp KEYOFF g3 VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 45 fF of shunt and clamp gates and wire
xokfn KEYOFF g3 VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; half of xokfp

* WIRES
cw_e1 e1 VSS 1f  ; wire, 10 um of M1
cw_e2 e2 VSS 2f  ; wire, 20 um of M2
cw_e3 e3 VSS 1f  ; wire, 10 um of M1
cw_enb ENB VSS 20f  ; wire, 200 um of M3 across the chip
cw_eni ENI VSS 20f  ; wire, 200 um of M3 across the chip
cw_k0 k0 VSS 0.5f  ; wire, 6 um of M1
cw_k1 k1 VSS 0.5f  ; wire, M1 at the capacitor
cw_k2 k2 VSS 0.3f  ; wire, M1 stub
cw_k3 k3 VSS 0.5f  ; wire, 6 um of M1
cw_k4 k4 VSS 0.5f  ; wire, M1 at the capacitor
cw_k5 k5 VSS 0.3f  ; wire, M1 stub
cw_kb kb VSS 0.3f  ; wire, M1 stub
cw_kc kc VSS 0.2f  ; wire, M1 stub
cw_kd kd VSS 0.2f  ; wire, M1 stub
cw_kick KICK VSS 5f  ; wire, 50 um of M2 to the VCO
cw_r0 r0 VSS 0.5f  ; wire, 6 um of M1
cw_r1 r1 VSS 0.5f  ; wire, M1 at the capacitor
cw_r2 r2 VSS 0.3f  ; wire, M1 stub
cw_r3 r3 VSS 0.3f  ; wire, M1 stub
cw_r4 r4 VSS 0.5f  ; wire, 6 um of M1
cw_r5 r5 VSS 0.2f  ; wire, M1 stub
cw_r6 r6 VSS 0.5f  ; wire, 6 um of M1
cw_rst RST VSS 5f  ; wire, 50 um of M2 to the divider and LFSR
cw_rstb RSTB VSS 5f  ; wire, 50 um of M2
cw_g1 g1 VSS 0.5f  ; wire, 6 um of M1
cw_g2 g2 VSS 0.2f  ; wire, M1 stub
cw_g3 g3 VSS 0.3f  ; wire, M1 stub
cw_keyon KEYON VSS 10f  ; wire, 100 um of M2 to the key switch
cw_keyoff KEYOFF VSS 10f  ; wire, 100 um of M2 to the key switch
cw_en EN VSS 2f  ; wire, 20 um of M2 from the pad
cw_key KEY VSS 2f  ; wire, 20 um of M2 from the pad
.ends enable

.subckt vco VTUNE ENI ENB KICK IBIAS OUTP OUTN VDD VSS

* COIL
* Lumped 2.7 nH differential coil with the specified Q of 10 at 4 GHz (6.79 ohm in series).
* The kit has no inductor model, and 10 is a modest Q for a spiral of this size on top metal.
* 2.7 nH puts 4.00 GHz near VTUNE 0.65 V at tt with the varactor gates at 0.7 of the tank
* common mode (2.42 nH put it near 0.75 V).
lcoil OUTP coil_mid 2.7n
rcoil coil_mid OUTN 6.79
cwinding OUTP OUTN 20f  ; interwinding
csubp OUTP VSS 30f      ; winding to substrate
csubn OUTN VSS 30f      ; winding to substrate

* CROSS-COUPLED PAIRS
* The PMOS gates are AC coupled and biased at VSS, so the 1.08 V stack is Vsd,tail + Vsd,p + Vgs,n
* and the tank common mode is the NMOS Vgs alone.
xnp OUTP OUTN VSS VSS sg13_lv_nmos w=5u l=0.2u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; 40 um, gm/ID 8.4 at 0.9 mA L 0.2 ss_hot, Vgs keeps the ff_hot common mode at 0.45 V
xnn OUTN OUTP VSS VSS sg13_lv_nmos w=5u l=0.2u m=8 as=1.7p ad=1.7p ps=10.68u pd=10.68u   ; as xnp
xpp OUTP cross_p tail tail sg13_lv_pmos w=6u l=0.2u m=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 30 um, Vsg 0.9 V at 0.9 mA ss_hot leaves 0.15 V for the tail
xpn OUTN cross_n tail tail sg13_lv_pmos w=6u l=0.2u m=5 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; as xpp
xcpp OUTN cross_p cap_cmim w=15.3u l=15.3u  ; 0.35 pF, four times the PMOS gate
xcpn OUTP cross_n cap_cmim w=15.3u l=15.3u  ; as xcpp
xrpp cross_p VSS VSS rppd w=0.5u l=8u       ; 4.2 kohm, 1.7 ns with the coupling capacitor
xrpn cross_n VSS VSS rppd w=0.5u l=8u       ; as xrpp

* VARACTORS
* Wells and diffusions on VTUNE, gates AC coupled to the tank, so the varactor works in
* depletion and inversion (gate below the well) and its capacitance rises with VTUNE.
* Each gate is returned to a divider between its own tank node and VSS (1.43 and 3.35 kohm),
* so its DC bias is 0.70 of the tank common mode, 0.30 to 0.33 V over the corners. That moves
* the knee of the tuning curve up by the same 0.3 V, and 4.00 GHz falls at VTUNE 0.56 (ff_hot)
* to 0.75 V (ss_cold), about 0.47 to 0.78 V over the crossings.
* The divider draws current only from the tank: in sleep the tank is held at VSS, so the gate
* bias is off and draws nothing. At enable the tank common-mode step reaches each gate twice,
* through the coupling capacitor (a share Ccv/(Ccv + Cvar), about 0.7 near 4 GHz) and through
* the divider (0.70), so the two agree near 4 GHz and the gate lands close to its final bias at
* once; what is left settles with 1 kohm times (Ccv + Cvar), about 4 ns.
xvp VTUNE tune_p VTUNE VTUNE sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 140 um, 0.43 to 1.75 pF, L 1 um for a 4:1 C-V swing
xvn VTUNE tune_n VTUNE VTUNE sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xvp
xcvp OUTP tune_p cap_cmim w=44u l=44u  ; 2.9 pF, 1.7 times the varactor maximum
xcvn OUTN tune_n cap_cmim w=44u l=44u  ; as xcvp
xrxp OUTP tune_p VSS rppd w=0.5u l=2.55u  ; 1.43 kohm, upper leg of the gate divider
xrxn OUTN tune_n VSS rppd w=0.5u l=2.55u  ; as xrxp
xrvp tune_p VSS VSS rppd w=0.5u l=6.32u   ; 3.35 kohm, lower leg: 0.70 of the common mode, 1.0 kohm seen by the gate
xrvn tune_n VSS VSS rppd w=0.5u l=6.32u   ; as xrvp

* TAIL
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 100 uA at Vgs 0.42 V tt
xmirror pgate IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 400 uA, pulls the tail gate down in 1.4 ns
xpdiode pgate pgate VDD VDD sg13_lv_pmos w=8u l=0.3u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 96 um, gm/ID 11 at L 0.3 tt
xtail tail pgate VDD VDD sg13_lv_pmos w=8u l=0.3u m=60 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2 mA at tt, five times xpdiode, 1.7 mA at the edge of saturation at 1.08 V

* SLEEP
xoffgate pgate ENI VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; turns the tail off
xoffbias IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um, holds the mirror gate at VSS
xofftail tail ENB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 2 um, discharges the tail node and its 10 fF
xoffp OUTP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 1 um, holds the tank, and with it the varactor gates, at VSS
xoffn OUTN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xoffp

* KICK
* A capacitor precharged to VDD is dumped into OUTP on the rising edge of KICK. The falling edge
* only disconnects it, so the pulse width cannot cancel the kick.
xkickpre kick_charge KICK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; recharges in 0.2 ns
xkickpass kick_charge KICK OUTP VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u    ; 30 ps with the capacitor
xkickcap kick_charge VSS cap_cmim w=12u l=12u  ; 0.22 pF, 0.1 V step on the tank

* WIRES
cwoutp OUTP VSS 15f        ; 60 um of M5 to coil and loads
cwoutn OUTN VSS 15f        ; 60 um of M5 to coil and loads
cwtail tail VSS 10f        ; 40 um of M3
cwpgate pgate VSS 8f       ; 30 um of M2
cwibias IBIAS VSS 5f       ; 20 um of M2 inside the cell
cwcrossp cross_p VSS 4f    ; MIM bottom plate and 10 um of M2
cwcrossn cross_n VSS 4f    ; MIM bottom plate and 10 um of M2
cwtunep tune_p VSS 16f     ; MIM bottom plate and 10 um of M2
cwtunen tune_n VSS 16f     ; MIM bottom plate and 10 um of M2
cwkick kick_charge VSS 2f  ; 5 um of M2
cwcoil coil_mid VSS 1f     ; coil midpoint

.ends

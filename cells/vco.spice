.subckt vco VTUNE ENI ENB KICK IBIAS OUTP OUTN VDD VSS

* COIL
* Lumped 2.42 nH differential coil with the specified Q of 10 at 4 GHz (6.08 ohm in series).
* The kit has no inductor model, and 10 is a modest Q for a spiral of this size on top metal.
lcoil OUTP coil_mid 2.42n
rcoil coil_mid OUTN 6.08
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
* Gates AC coupled to the tank and returned to VSS, wells and diffusions on VTUNE, so the
* bias is VSS - VTUNE whatever the supply. Capacitance rises with VTUNE, so the frequency falls.
* The gate return is a compromise. The 0.47 V common-mode step at enable lifts the gates by
* 0.35 V, which decays with a 5 ns time constant and pulls the frequency for about 20 ns. A
* smaller resistor would settle faster but costs tank Q through the coupling capacitor.
xvp VTUNE tune_p VTUNE VTUNE sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; 140 um, 0.43 to 1.75 pF, L 1 um for a 4:1 C-V swing
xvn VTUNE tune_n VTUNE VTUNE sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; as xvp
xcvp OUTP tune_p cap_cmim w=44u l=44u  ; 2.9 pF, 1.7 times the varactor maximum
xcvn OUTN tune_n cap_cmim w=44u l=44u  ; as xcvp
xrvp tune_p VSS VSS rppd w=0.5u l=2.2u  ; 1.2 kohm, see above
xrvn tune_n VSS VSS rppd w=0.5u l=2.2u  ; as xrvp

* TAIL
xdiode IBIAS IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u   ; 100 uA at Vgs 0.42 V tt
xmirror pgate IBIAS VSS VSS sg13_lv_nmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; 400 uA, pulls the tail gate down in 1.4 ns
xpdiode pgate pgate VDD VDD sg13_lv_pmos w=8u l=0.3u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; 96 um, gm/ID 11 at L 0.3 tt
xtail tail pgate VDD VDD sg13_lv_pmos w=8u l=0.3u m=60 as=2.72p ad=2.72p ps=16.68u pd=16.68u   ; 2 mA at tt, five times xpdiode, 1.7 mA at the edge of saturation at 1.08 V

* SLEEP
xoffgate pgate ENI VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; turns the tail off
xoffbias IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xofftail tail ENB VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xoffp OUTP ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xoffn OUTN ENB VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

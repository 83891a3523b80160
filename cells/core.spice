.subckt mixer LOP LON D DB ENI ENB IMIX OUTP OUTN VDD VSS

* LOADS
xrlp VDD OUTP VSS rppd w=4u l=2.5u  ; 180 ohm, 0.49 V of drop at 5.4 mA
xrln VDD OUTN VSS rppd w=4u l=2.5u

* DATA QUAD
* The quad gates swing rail to rail, so the quad only steers and its mismatch moves DC alone.
xmq1 OUTP D srcp VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  ; 42 uA/um at 2.7 mA, Vgs 0.64 V at tt leaves srcp near 0.5 V
xmq2 OUTN DB srcp VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xmq3 OUTN D srcn VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u
xmq4 OUTP DB srcn VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* LO PAIR
* With the LO high near VDD the pair steers as a switch in triode, so the tail keeps
* 0.13 V at ss_cold where a saturated pair would leave it none.
xmlp srcp LOP tail VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u  ; 84 uA/um at 5.4 mA
xmln srcn LON tail VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=16.96p ad=12.16p ps=98.12u pd=65.52u

* TAIL MIRROR
xmref IMIX IMIX VSS VSS sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 33 uA/um at 100 uA, Vgs 0.57 V at L 0.2 tt
xmtail tail IMIX VSS VSS sg13_lv_nmos w=192u l=0.2u ng=64 as=37.38p ad=36.48p ps=222.9u pd=216.3u  ; 64 fingers of xmref, 5.4 mA at a Vds of 0.24 V

* SLEEP HOLDS
* The LO sits at VDD in sleep, so the nodes above the tail are held high.
xmoff IMIX ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhp srcp ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmhn srcn ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmht tail ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* WIRING
cw_outp OUTP VSS 15f  ; 60 um of M3 to the key switch
cw_outn OUTN VSS 15f
cw_srcp srcp VSS 5f  ; common-centroid crossings
cw_srcn srcn VSS 5f
cw_tail tail VSS 5f
cw_imix IMIX VSS 3f
cw_d D VSS 10f  ; quad gate routing
cw_db DB VSS 10f
cw_lop LOP VSS 5f
cw_lon LON VSS 5f
cw_eni ENI VSS 2f
cw_enb ENB VSS 2f
.ends mixer


.subckt key_switch INP INN KEYON KEYOFF OUTP OUTN VSS

* INPUT COUPLING
xcip INP sip cap_cmim w=35.6u l=35.6u  ; 1.9 pF, 21 ohm at 4 GHz
xcin INN sin cap_cmim w=35.6u l=35.6u

* SERIES AND SHUNT SWITCHES
* The switch nodes sit at VSS, so KEYON gives the series devices the whole supply as gate drive.
xms1p sip KEYON midp VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; about 30 ohm at ss_hot
xms1n sin KEYON midn VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xmsh midp KEYOFF midn VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; differential shunt, 100 ohm
xms2p midp KEYON sop VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u
xms2n midn KEYON son VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u

* COMMON MODE
* The switch nodes return to VSS, which the coupling caps allow.
xrb1p sip VSS VSS rppd w=0.5u l=3.6u  ; 2 kohm
xrb1n sin VSS VSS rppd w=0.5u l=3.6u
xrb2p sop VSS VSS rppd w=0.5u l=3.6u
xrb2n son VSS VSS rppd w=0.5u l=3.6u

* CLAMPS
* While the key is off, and until the release, the coupling caps charge through these,
* so the switch nodes have settled when the key turns on.
xmc1p sip KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.6 ns with 1.9 pF
xmc1n sin KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2p sop KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmc2n son KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT COUPLING
* The bottom plates face the switch, away from the driver gates.
xcop OUTP sop cap_cmim w=29.4u l=29.4u  ; 1.3 pF, kept small for the gate bias settling
xcon OUTN son cap_cmim w=29.4u l=29.4u

* WIRING
cw_sip sip VSS 15f  ; cmim bottom plate on M5 and 20 um of M3
cw_sin sin VSS 15f
cw_midp midp VSS 3f
cw_midn midn VSS 3f
cw_sop sop VSS 15f  ; cmim bottom plate on M5 and 20 um of M3
cw_son son VSS 15f
cw_inp INP VSS 3f  ; cmim top plate
cw_inn INN VSS 3f
cw_outp OUTP VSS 3f  ; cmim top plate
cw_outn OUTN VSS 3f
cw_keyon KEYON VSS 10f
cw_keyoff KEYOFF VSS 8f
.ends key_switch


.subckt driver GP GN ENI ENB IDRV RFOUT VDD VSS

* BIAS
* IDRV is scaled by 1.5 before the replica, so the gate bias can charge the coupling caps fast.
xmin IDRV IDRV VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 33 uA/um at 200 uA, Vgs 0.55 V at L 0.3 tt
xmup pg IDRV VSS VSS sg13_lv_nmos w=9u l=0.3u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  ; three fingers to the two of xmin
xmpd pg pg VDD VDD sg13_lv_pmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u  ; 10 uA/um at 300 uA, Vsg 0.65 V at L 0.3 tt
xmps rep pg VDD VDD sg13_lv_pmos w=30u l=0.3u ng=4 as=7.95p ad=5.7p ps=47.12u pd=31.52u
xmrep rep rep VSS VSS sg13_lv_nmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; one finger of the driver, 1/24
xrgp rep GP VSS rppd w=0.5u l=1.2u  ; 760 ohm
xrgn rep GN VSS rppd w=0.5u l=1.2u

* START-UP
* Source followers lift the gates toward the replica level until rep passes the sense
* device, then the replica finishes alone. Without them the coupling caps slew on 300 uA.
xmsp sense pg VDD VDD sg13_lv_pmos w=1u l=0.3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; 10 uA, 1/30 of xmps
xmsn sense rep VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; trips at a third of the replica density, 60 mV below rep
xmsoff sense ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1n sense_b sense VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmi1p sense_b sense VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2n kick sense_b VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmi2p kick sense_b VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; 50 ps into the follower gates
xmkp VDD kick GP VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; about 3 mA into 1.5 pF
xmkn VDD kick GN VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u

* SLEEP HOLDS
xmoff1 IDRV ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff2 pg ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmoff3 rep ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* COMMON-SOURCE PAIR
* Only xmdp carries current and drives the output. xmdn is the same device with drain and
* source on VSS, so GN sees the gate load of GP without spending 7 mA in a dummy drain.
xmdp dp GP VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 56 uA/um at 6.7 mA, gm/ID 7 at L 0.13 tt
xmdn VSS GN VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
xrl VDD dp VSS rppd w=8u l=2.35u  ; 85 ohm output load, dp 0.52 V at ss_hot

* OUTPUT BLOCK
xcout dp RFOUT cap_cmim w=61u l=61u  ; 5.6 pF, 7 ohm at 4 GHz

* WIRING
cw_gp GP VSS 10f
cw_gn GN VSS 10f
cw_idrv IDRV VSS 3f
cw_pg pg VSS 5f
cw_rep rep VSS 5f
cw_sense sense VSS 1f
cw_sense_b sense_b VSS 1f
cw_kick kick VSS 4f
cw_eni ENI VSS 1f
cw_enb ENB VSS 2f
cw_dp dp VSS 30f  ; wide M5 to the output cap
cw_rfout RFOUT VSS 40f  ; cap bottom plate and wire to the pad
.ends driver


.subckt core LOP LON D DB KEYON KEYOFF ENI ENB IMIX IDRV RFOUT VDD VSS
xmixer LOP LON D DB ENI ENB IMIX mixp mixn VDD VSS mixer
xkey mixp mixn KEYON KEYOFF gp gn VSS key_switch
xdriver gp gn ENI ENB IDRV RFOUT VDD VSS driver
.ends core

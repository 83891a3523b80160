.subckt mixer LOP LON D DB ENI ENB IMIX OUTP OUTN VDD VSS

* LOADS
xrlp VDD OUTP VSS rppd w=4u l=2.5u  ; 180 ohm, 0.49 V of drop at 5.4 mA
xrln VDD OUTN VSS rppd w=4u l=2.5u

* DATA QUAD
* Each quad device is drawn as two common-centroid units of two fingers, so its source area is
* that of four outer diffusions.
* The quad gates swing rail to rail, so the quad only steers and its mismatch moves DC alone.
xmq1 OUTP D srcp VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=21.76p ad=12.16p ps=130.72u pd=65.52u  ; 42 uA/um at 2.7 mA, Vgs 0.64 V at tt leaves srcp near 0.5 V
xmq2 OUTN DB srcp VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=21.76p ad=12.16p ps=130.72u pd=65.52u  ; as xmq1, matched in the quad
xmq3 OUTN D srcn VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=21.76p ad=12.16p ps=130.72u pd=65.52u  ; as xmq1
xmq4 OUTP DB srcn VSS sg13_lv_nmos w=64u l=0.13u ng=4 as=21.76p ad=12.16p ps=130.72u pd=65.52u  ; as xmq1

* LO PAIR
* With the LO high near VDD the pair steers as a switch in triode. At 1.08 V its on
* resistance leaves the tail in triode, so the tail current follows the pair's width rather
* than IMIX. A wider pair loads the LO buffer, whose swing then falls, and the off device
* starts to conduct at ff_hot. Each device is drawn as two units of three fingers.
xmlp srcp LOP tail VSS sg13_lv_nmos w=96u l=0.13u ng=6 as=23.04p ad=23.04p ps=130.88u pd=130.88u  ; 55 uA/um at 5.3 mA, the tail 12 % under tt at ss against 17 % at 64 um
xmln srcn LON tail VSS sg13_lv_nmos w=96u l=0.13u ng=6 as=23.04p ad=23.04p ps=130.88u pd=130.88u  ; as xmlp, matched pair

* TAIL MIRROR
* At L 0.13 the tail stays 1 to 2 % closer to tt at ss_hot and ff_hot than at L 0.2.
xmref IMIX IMIX VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; 33 uA/um at 100 uA, Vgs 0.64 V at tt
xmtail tail IMIX VSS VSS sg13_lv_nmos w=204u l=0.13u ng=68 as=39.66p ad=38.76p ps=236.44u pd=229.84u  ; 68 fingers of xmref, 5.3 mA at a Vds of 0.27 V

* SLEEP HOLDS
* The LO sits at VDD in sleep, so the nodes above the tail are held high.
xmoff IMIX ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum hold, pulls the mirror gate off
xmhp srcp ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum hold, leakage only
xmhn srcn ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmhp
xmht tail ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmhp

.ends mixer


.subckt key_switch INP INN KEYON KEYOFF sop son VSS

* INPUT COUPLING
xcip INP sip cap_cmim w=35.6u l=35.6u  ; 1.9 pF, 21 ohm at 4 GHz
xcin INN sin cap_cmim w=35.6u l=35.6u

* SERIES AND SHUNT SWITCHES
* The switch nodes sit at VSS, so KEYON gives the series devices the whole supply as gate drive.
xms1p sip KEYON midp VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; about 30 ohm at ss_hot
xms1n sin KEYON midn VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; as xms1p
xmsh midp KEYOFF midn VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  ; differential shunt, 100 ohm
xms2p midp KEYON sop VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; as xms1p
xms2n midn KEYON son VSS sg13_lv_nmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; as xms1p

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
xmc1n sin KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmc1p
xmc2p sop KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 0.5 ns with the driver's coupling caps
xmc2n son KEYOFF VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmc2p

.ends key_switch


.subckt driver INP INN ENI ENB IDRV FBO FBI RFOUT VDD VSS

* INPUT COUPLING
* Each phase feeds an NMOS gate and a PMOS gate through caps of its own, because the two
* gates sit at different DC levels.
xcnp INP gnp cap_cmim w=29.4u l=29.4u  ; 1.3 pF, five times the NMOS gate
xcpp INP gpp cap_cmim w=29.4u l=29.4u  ; 1.3 pF, four times the PMOS gate
xcnn INN gnn cap_cmim w=29.4u l=29.4u
xcpn INN gpn cap_cmim w=29.4u l=29.4u

* NMOS GATE BIAS
xmin IDRV IDRV VSS VSS sg13_lv_nmos w=6u l=0.3u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u  ; 33 uA/um at 200 uA, Vgs 0.55 V at L 0.3 tt
xmup pg IDRV VSS VSS sg13_lv_nmos w=9u l=0.3u ng=3 as=2.16p ad=2.16p ps=13.44u pd=13.44u  ; three fingers to the two of xmin, 300 uA
xmpd pg pg VDD VDD sg13_lv_pmos w=60u l=0.3u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u  ; 5 uA/um, low Vsd,sat so xmps holds at 1.08 V
xmps rep pg VDD VDD sg13_lv_pmos w=60u l=0.3u ng=8 as=13.65p ad=11.4p ps=78.64u pd=63.04u  ; as xmpd
xmrep rep rep VSS VSS sg13_lv_nmos w=4.8u l=0.13u ng=1 as=1.63p ad=1.63p ps=10.28u pd=10.28u  ; 1/25 of xmn, 7.5 mA
xrgnp rep gnp VSS rppd w=0.5u l=1.2u  ; 760 ohm
xrgnn rep gnn VSS rppd w=0.5u l=1.2u

* PMOS GATE BIAS
* An amplifier holds dp at VDD/2 by moving the PMOS gates, so the pair sits in the middle of
* both devices' headroom at every corner and the PMOS carries the NMOS current. It compares
* 2/3 of dp with VDD/3, a level at which its PMOS pair keeps its tail in saturation at 1.08 V
* and its output still reaches the 0.6 V that the PMOS gates need at ff_hot. The loop leaves
* the core between FBO and FBI so that it can be broken in the extracted netlist.
xrst dp FBO VSS rppd w=0.5u l=9.4u  ; 5 kohm
xrsb FBI sensb VSS rppd w=0.5u l=19u  ; 10 kohm, FBI at 2/3 of dp
xmsb sensb ENI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the divider in sleep
xrrt VDD ref VSS rppd w=0.5u l=77.3u  ; 40 kohm
xrrb ref refb VSS rppd w=0.5u l=38.5u  ; 20 kohm, VDD/3
xmrb refb ENI VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; opens the reference in sleep
xmat atail pg VDD VDD sg13_lv_pmos w=40u l=0.3u ng=8 as=6.8p ad=6.8p ps=45.44u pd=45.44u  ; 200 uA, 2/3 of xmpd, sets the loop bandwidth
xma1 amir FBI atail VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  ; 6 uA/um, near weak inversion for gm
xma2 pb ref atail VDD sg13_lv_pmos w=16u l=0.5u ng=4 as=2.72p ad=2.72p ps=18.72u pd=18.72u  ; as xma1, matched pair
xma3 amir amir VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; mirror load, low density so pb can reach 0.2 V
xma4 pb amir VSS VSS sg13_lv_nmos w=16u l=1u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  ; as xma3
xrgpp pb gpp VSS rppd w=0.5u l=1.2u  ; 760 ohm
xrgpn pb gpn VSS rppd w=0.5u l=1.2u
xmphp gpp ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; sleep hold, leakage only
xmphn gpn ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmphp

* PMOS GATE PRESET
* The amplifier would slew the gates from VSS on its 200 uA for about 10 ns, so for about 6 ns
* after EN a replica of xmp at the NMOS current drives them near their final level. An RC
* from ENI ends the preset, and the replica then draws nothing.
xrpd ENI pdl VSS rppd w=0.5u l=39.7u  ; 20.6 kohm, preset ends 5.8 to 6.4 ns after EN
xmcpd VSS pdl VSS VSS sg13_lv_nmos w=15u l=2u ng=1 as=5.1p ad=5.1p ps=30.68u pd=30.68u  ; gate capacitor, 30 um2
xmpdz pdl ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; discharge in sleep
xmpd1n pdlb pdl VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.2p ad=0.2p ps=1.88u pd=1.88u  ; weak pull-down, trips near 0.65 VDD
xmpd1p pdlb pdl VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; detector
xmpd2n pdlc pdlb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmpd2p pdlc pdlb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, for its leakage in sleep
xmpr1 preset pdlc VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR of pdlc and ENB
xmpr2 preset ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmpr1
xmpr3 preset pdlc pr1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series
xmpr4 pr1 ENB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmpr3
xmsink prep IDRV sinks VSS sg13_lv_nmos w=7u l=0.3u ng=2 as=1.24p ad=1.24p ps=8.6u pd=8.6u  ; 233 uA, 7/6 of xmin
xmsinks sinks preset VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; opens the sink after the preset
xmprep prep prep VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; one finger of xmp, 1/32, 7.5 mA at 233 uA
* The link is two devices in series because prep floats to VDD in sleep, and a single one
* leaked 10 nA into the gate holds at ff_hot.
xmlink1 pb preset linkm VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; links the replica during the preset
xmlink2 linkm preset prep VSS sg13_lv_nmos w=8u l=0.13u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; as xmlink1

* NMOS GATE START-UP
* Followers lift the NMOS gates toward the replica level until rep passes the sense device,
* then the replica finishes alone. The sense sets a latch that sleep clears, so the kick fires
* once a wake-up and a step at the gates can not fire it again.
xmsp sense pg VDD VDD sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 10 uA, 1/30 of xmps
xmsn sense rep VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; a ninth of the replica density, trips well below rep
xmson sense ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; holds sense high in sleep
xmi1n sense_b sense VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum inverter
xmi1p sense_b sense VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, for its leakage in sleep
* LATCH
xmla1 done ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum NOR
xmla2 done done_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmla1
xmla3 done ENB lat1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; two in series
xmla4 lat1 done_b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmla3
xmlb1 done_b sense_b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmla1
xmlb2 done_b done VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmla1
xmlb3 done_b sense_b lat2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmla3
xmlb4 lat2 done VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmla3
* KICK
xmkn1 kick done VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; twice minimum for the follower gates
xmkn2 kick ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; as xmkn1
xmkp1 kick done lat3 VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; two in series into the follower gates
xmkp2 lat3 ENB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; as xmkp1
* The followers draw from a supply that sleep opens, because with VDD on their drains they
* leaked 150 nA at ff_hot.
xmkvdd kvdd ENB VDD VDD sg13_lv_pmos w=24u l=0.13u ng=4 as=6.36p ad=4.56p ps=38.12u pd=25.52u  ; carries both followers, open in sleep
xmkp kvdd kick gnp VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; lifts 1.3 pF of coupling cap and the gate
xmkn kvdd kick gnn VSS sg13_lv_nmos w=20u l=0.13u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  ; as xmkp

* SLEEP HOLDS
xmoff1 IDRV ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum hold, leakage only
xmoff2 pg ENI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; as xmoff1
xmoff3 rep ENB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; also discharges the NMOS gates through xrgnp and xrgnn

* CURRENT-REUSE PAIR
* Both gates take the same phase, so one current gives gm,n + gm,p.
xmn dp gnp VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; 7.5 mA at 63 uA/um, gm/ID 7 at L 0.13 tt
xmp dp gpp VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u  ; the same 7.5 mA at 47 uA/um
xmnd VSS gnn VSS VSS sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u  ; gate-load dummy of xmn, spends no current
xmpd2 VDD gpn VDD VDD sg13_lv_pmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.76u pd=172.16u  ; gate-load dummy of xmp

* OUTPUT BLOCK
xcout dp RFOUT cap_cmim w=61u l=61u  ; 5.6 pF, 7 ohm at 4 GHz

.ends driver


.subckt core LOP LON D DB KEYON KEYOFF ENI ENB IMIX IDRV FBO FBI RFOUT VDD VSS
xmixer LOP LON D DB ENI ENB IMIX mixp mixn VDD VSS mixer
xkey mixp mixn KEYON KEYOFF sop son VSS key_switch
xdriver sop son ENI ENB IDRV FBO FBI RFOUT VDD VSS driver
.ends core

* TSPC TOGGLE STAGE
* The clock is held high in reset, so pulling y low is enough: O is then held high
* by p4 and x is held low by n1.
.subckt divider_stage CLK RST O VDD VSS
xp1 a O VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; sizes from a sweep at ss_hot with a 30 ps clock edge, toggles to 6.5 GHz
xp2 x CLK a VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as p1
xn1 x O VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; x fall is not critical

xp3 y CLK VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; precharge y inside the low half
xn2 y x c VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; evaluate stack
xn3 c CLK VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as n2
xnr y RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset hold only

xp4 O y VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; O rise drives the next stage and p1/n1
xn4 O CLK e VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; evaluate stack
xn5 e y VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as n4

cw_a a VSS 0.2f  ; wire, M1 stub
cw_x x VSS 0.4f  ; wire, 5 um of M1
cw_y y VSS 0.5f  ; wire, 6 um of M1
cw_c c VSS 0.2f  ; wire, M1 stub
cw_e e VSS 0.2f  ; wire, M1 stub
cw_o O VSS 1.0f  ; wire, 12 um of M1 and M2
.ends divider_stage

* CML LATCH
.subckt divider_latch CKT CKH DP DN QP QN ENI VDD VSS
xrp VDD QP VSS rppd w=0.5e-6 l=5e-6  ; load, 2.68 kohm, 0.4 V swing a side at ss_hot
xrn VDD QN VSS rppd w=0.5e-6 l=5e-6  ; same as rp
xtp QN DP t VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; track pair
xtn QP DN t VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as tp
xhp QN QP h VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; hold pair, same as tp
xhn QP QN h VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as hp
xct t CKT VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; clock, mirrors the bias diode by 1.5
xch h CKH VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as ct
xst t ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sleep hold
xsh h ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sleep hold

cw_qp QP VSS 1.0f  ; wire, 10 um of M1 and M2
cw_qn QN VSS 1.0f  ; wire, same as QP
cw_t t VSS 0.3f  ; wire, M1 stub
cw_h h VSS 0.3f  ; wire, M1 stub
.ends divider_latch

.subckt divider INP INN RST ENI ENB CK VDD VSS

* LATE RELEASE
* The TSPC stage and its clock gate leave reset about 1.5 ns after RST falls, so the
* CML divider is locked to the tank before its first edge gets through.
xrbp rl RST VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the delay resistor
xrbn rl RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xrbp
xrd rl d VSS rppd w=0.5e-6 l=20e-6  ; 10 kohm about 1 ns RC
xcd d VSS cap_cmim w=8e-6 l=8e-6  ; 96 fF
xdap dn d VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; squares the RC ramp
xdan dn d VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xdap
xdbp dd dn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; FO1
xdbn dd dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xdbp
xdp1 rst_late rl VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND of rl and dd
xdp2 rst_late dd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xdn1 rst_late rl k VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xdn2 k dd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xrcp rstb_late rst_late VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the clock gate footer
xrcn rstb_late rst_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xrcp

* BIAS
xbs bs ENB VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; switch
xrb bs vb VSS rppd w=0.5e-6 l=20e-6  ; 10.3 kohm, 55 uA at tt, settles the gate bias within 5 ns
xbd vb vb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; diode, 0.63 V at tt
xbh vb ENB VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sleep hold

* TANK INPUTS
* The tank common mode is near the NMOS threshold at the slow corners, so the clock
* gates are AC coupled and sit at the bias diode voltage.
xccp INP cp cap_cmim w=8e-6 l=8e-6  ; coupling, 96 fF against about 12 fF of gate
xrgp vb cp VSS rppd w=0.5e-6 l=20e-6  ; gate bias
xccn INN cn cap_cmim w=8e-6 l=8e-6  ; same as ccp
xrgn vb cn VSS rppd w=0.5e-6 l=20e-6  ; same as rgp

* CML DIVIDE BY 2
xmaster cp cn sn sp mp mn ENI VDD VSS divider_latch
xslave cn cp mp mn sp sn ENI VDD VSS divider_latch

* CML TO CMOS
xap am sp w VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input pair
xan ao sn w VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as ap
xam am am VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; mirror load
xao ao am VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as am
xat w vb VSS VSS sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; tail, mirrors the bias diode by 2
xsa am ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sleep hold
xso ao ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sleep hold
xsw w ENI VDD VDD sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u  ; sleep hold
xiap pa ao VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; squares the converter output
xian pa ao VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xiap
xibp pb pa VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; FO2
xibn pb pa VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of xibp
xgp1 clk2 pb VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; clock gate, FO2 into the stage clock
xgp2 clk2 rstb_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds clk2 high in reset
xgn1 clk2 pb f VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as gp1
xgn2 f rstb_late VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; footer, wide so the gate acts as an inverter

* DIVIDE BY 2 AND CHIP CLOCK
xs2 clk2 rst_late o2 VDD VSS divider_stage
xb3p o2b o2 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; FO6 toward b4
xb3n o2b o2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; half of xb3p
xb4p CK o2b VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; about 70 fF of LFSR clock and wire
xb4n CK o2b VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; half of xb4p

cw_vb vb VSS 1.0f  ; wire, 10 um of M1
cw_bs bs VSS 0.3f  ; wire, M1 stub
cw_cp cp VSS 1.0f  ; wire, 10 um of M2 to both latches
cw_cn cn VSS 1.0f  ; wire, same as cp
cw_am am VSS 0.5f  ; wire, 6 um of M1
cw_ao ao VSS 0.5f  ; wire, 6 um of M1
cw_w w VSS 0.3f  ; wire, M1 stub
cw_pa pa VSS 0.3f  ; wire, M1 stub
cw_pb pb VSS 0.5f  ; wire, 6 um of M1
cw_clk2 clk2 VSS 1.0f  ; wire, 10 um of M1 and M2
cw_f f VSS 0.2f  ; wire, M1 stub
cw_rl rl VSS 0.5f  ; wire, 6 um of M1
cw_d d VSS 0.5f  ; wire, 6 um of M1
cw_dn dn VSS 0.3f  ; wire, M1 stub
cw_dd dd VSS 0.5f  ; wire, 6 um of M1
cw_k k VSS 0.2f  ; wire, M1 stub
cw_rst_late rst_late VSS 1.0f  ; wire, 12 um of M2
cw_rstb_late rstb_late VSS 0.5f  ; wire, 6 um of M1
cw_o2b o2b VSS 0.5f  ; wire, 6 um of M1
cw_ck CK VSS 3f  ; wire, 30 um of M2 to the LFSR port
cw_inp INP VSS 1.5f  ; wire, 15 um of M2 from the tank
cw_inn INN VSS 1.5f  ; wire, 15 um of M2 from the tank
cw_rst RST VSS 2f  ; wire, 20 um of M2
cw_eni ENI VSS 2f  ; wire, 20 um of M2
cw_enb ENB VSS 1f  ; wire, 10 um of M2
.ends divider

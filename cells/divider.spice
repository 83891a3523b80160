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

.subckt divider INP INN RST CK VDD VSS

* LATE RELEASE
* The stages leave reset about 1.5 ns after RST falls, once the self-biased input
* inverters have settled, so a half-biased first clock edge never reaches them.
xrbp rl RST VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the delay resistor
xrbn rl RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xrd rl d VSS rppd w=0.5e-6 l=20e-6  ; 10 kohm about 1 ns RC
xcd d VSS cap_cmim w=8e-6 l=8e-6  ; 96 fF
xdap dn d VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; squares the RC ramp
xdan dn d VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdbp dd dn VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; FO1
xdbn dd dn VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xdp1 rst_late rl VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NAND of rl and dd
xdp2 rst_late dd VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xdn1 rst_late rl k VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xdn2 k dd VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as dp1
xrcp rstb_late rst_late VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives the clock gate footer
xrcn rstb_late rst_late VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TANK INPUTS
* AC coupled inverters biased at their own threshold by a feedback resistor, so the
* tank common mode does not matter. RST opens the header and grounds the output.
* INN sees the same circuit and load as INP.
xcca INP ga cap_cmim w=5e-6 l=5e-6  ; coupling, 38 fF against about 6 fF of gate
xrfa pa ga VSS rppd w=0.5e-6 l=20e-6  ; bias, 10 kohm, divided by the inverter gain at the gate
xha ha RST VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; header, wide so the inverter keeps its speed
xiap pa ga ha VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input inverter
xian pa ga VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input inverter
xra pa RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the output at VSS in reset
xjap pb pa VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same threshold as the input inverter
xjan pb pa VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xccb INN gb cap_cmim w=5e-6 l=5e-6  ; coupling, 38 fF against about 6 fF of gate
xrfb na gb VSS rppd w=0.5e-6 l=20e-6  ; bias, 10 kohm, divided by the inverter gain at the gate
xhb hb RST VDD VDD sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; header, wide so the inverter keeps its speed
xibp na gb hb VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; input inverter
xibn na gb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; input inverter
xrb na RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds the output at VSS in reset
xjbp nb na VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same threshold as the input inverter
xjbn nb na VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xgp1 clk1 pb VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; clock gate, FO1 into the stage 1 clock
xgp2 clk1 rstb_late VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; holds clk1 high in reset
xgn1 clk1 pb f VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as gp1
xgn2 f rstb_late VSS VSS sg13_lv_nmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  ; footer, wide so the gate acts as an inverter
xjcp dummy nb VDD VDD sg13_lv_pmos w=5u l=0.13u as=1.7p ad=1.7p ps=10.68u pd=10.68u  ; load like the clock gate
xjcn dummy nb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DIVIDE BY 4
xs1 clk1 rst_late o1 VDD VSS divider_stage
xb1p o1b o1 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; light load on the stage 1 output
xb1n o1b o1 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xb2p clk2 o1b VDD VDD sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; FO3 into the stage 2 clock
xb2n clk2 o1b VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xs2 clk2 rst_late o2 VDD VSS divider_stage

* CHIP CLOCK BUFFER
xb3p o2b o2 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; FO6 toward b4
xb3n o2b o2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xb4p CK o2b VDD VDD sg13_lv_pmos w=12u l=0.13u as=4.08p ad=4.08p ps=24.68u pd=24.68u  ; about 70 fF of LFSR clock and wire
xb4n CK o2b VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

cw_clk1 clk1 VSS 1.0f  ; wire, 10 um of M1 and M2
cw_dummy dummy VSS 1.0f  ; wire, same as clk1
cw_f f VSS 0.2f  ; wire, M1 stub
cw_pa pa VSS 0.5f  ; wire, 6 um of M1
cw_pb pb VSS 0.5f  ; wire, 6 um of M1
cw_na na VSS 0.5f  ; wire, 6 um of M1
cw_nb nb VSS 0.5f  ; wire, 6 um of M1
cw_ga ga VSS 0.5f  ; wire, M1 between cap and gate
cw_gb gb VSS 0.5f  ; wire, same as ga
cw_ha ha VSS 0.3f  ; wire, M1 stub
cw_hb hb VSS 0.3f  ; wire, M1 stub
cw_rl rl VSS 0.5f  ; wire, 6 um of M1
cw_d d VSS 0.5f  ; wire, 6 um of M1
cw_dn dn VSS 0.3f  ; wire, M1 stub
cw_dd dd VSS 0.5f  ; wire, 6 um of M1
cw_k k VSS 0.2f  ; wire, M1 stub
cw_rst_late rst_late VSS 1.0f  ; wire, 12 um of M2
cw_rstb_late rstb_late VSS 0.5f  ; wire, 6 um of M1
cw_o1b o1b VSS 0.5f  ; wire, 6 um of M1
cw_clk2 clk2 VSS 1.5f  ; wire, 15 um of M2
cw_o2b o2b VSS 0.5f  ; wire, 6 um of M1
cw_ck CK VSS 3f  ; wire, 30 um of M2 to the LFSR port
cw_inp INP VSS 1.5f  ; wire, 15 um of M2 from the tank
cw_inn INN VSS 1.5f  ; wire, 15 um of M2 from the tank
cw_rst RST VSS 2f  ; wire, 20 um of M2
.ends divider

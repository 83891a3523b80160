* TSPC STAGES
* CK is held high in reset, so the static set or clear of y loads the seed and
* pulling x low keeps the first latch at a rail.
.subckt lfsr_stage_one D CK RST RSTB Q O VDD VSS
xp1 a D VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; near minimum for 1 GHz, CK to D 0.44 ns at ss
xp2 x CK a VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as p1
xn1 x D VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; single NMOS against the PMOS pair
xp3 y CK VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; precharge
xn2 y x c VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate stack
xn3 c CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as n2
xp4 O y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; output stage
xn4 O CK e VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate stack
xn5 e y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as n4
xqp Q O VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static output, drives the next stage and the XOR
xqn Q O VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xqp
xrx x RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset hold only
xry y RSTB VDD VDD sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; sets y, so Q = 1 while CK is high
cw_a a VSS 0.2f  ; wire, M1 stub
cw_x x VSS 0.4f  ; wire, 5 um of M1
cw_y y VSS 0.5f  ; wire, 6 um of M1
cw_c c VSS 0.2f  ; wire, M1 stub
cw_e e VSS 0.2f  ; wire, M1 stub
cw_o O VSS 0.5f  ; wire, 6 um of M1
cw_q Q VSS 1.5f  ; wire, 15 um of M2 to the next stage
.ends lfsr_stage_one

.subckt lfsr_stage_zero D CK RST RSTB Q O VDD VSS
xp1 a D VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; near minimum for 1 GHz, CK to D 0.44 ns at ss
xp2 x CK a VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as p1
xn1 x D VSS VSS sg13_lv_nmos w=0.75u l=0.13u as=0.255p ad=0.255p ps=2.18u pd=2.18u  ; single NMOS against the PMOS pair
xp3 y CK VDD VDD sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; precharge
xn2 y x c VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate stack
xn3 c CK VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as n2
xp4 O y VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; output stage
xn4 O CK e VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; evaluate stack
xn5 e y VSS VSS sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  ; same as n4
xqp Q O VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; static output, drives the next stage and the XOR
xqn Q O VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xqp
xrx x RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; reset hold only
xry y RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; clears y, so Q = 0 while CK is high
cw_a a VSS 0.2f  ; wire, M1 stub
cw_x x VSS 0.4f  ; wire, 5 um of M1
cw_y y VSS 0.5f  ; wire, 6 um of M1
cw_c c VSS 0.2f  ; wire, M1 stub
cw_e e VSS 0.2f  ; wire, M1 stub
cw_o O VSS 0.5f  ; wire, 6 um of M1
cw_q Q VSS 1.5f  ; wire, 15 um of M2 to the next stage
.ends lfsr_stage_zero

.subckt lfsr CK RST D DB VDD VSS
xrbp rstb RST VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; drives seven 0.5 um set devices
xrbn rstb RST VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; half of xrbp

* FEEDBACK, stage 14 xor stage 15
xxp1 xa q14 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; complex gate, PMOS pairs twice the NMOS
xxp2 xa q15 VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xp1
xxp3 d1 o14 xa VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xp1
xxp4 d1 q15b xa VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xp1
xxn1 d1 q14 xb VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; series pairs, 1 um each
xxn2 xb q15 VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as xn1
xxn3 d1 o14 xc VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as xn1
xxn4 xc q15b VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as xn1

* SHIFT REGISTER, seed 111010011001001
xs1 d1 CK rst1 rst1b q1 o1 VDD VSS lfsr_stage_one
xs2 q1 CK RST rstb q2 o2 VDD VSS lfsr_stage_one
xs3 q2 CK RST rstb q3 o3 VDD VSS lfsr_stage_one
xs4 q3 CK RST rstb q4 o4 VDD VSS lfsr_stage_zero
xs5 q4 CK RST rstb q5 o5 VDD VSS lfsr_stage_one
xs6 q5 CK RST rstb q6 o6 VDD VSS lfsr_stage_zero
xs7 q6 CK RST rstb q7 o7 VDD VSS lfsr_stage_zero
xs8 q7 CK RST rstb q8 o8 VDD VSS lfsr_stage_one
xs9 q8 CK RST rstb q9 o9 VDD VSS lfsr_stage_one
xs10 q9 CK RST rstb q10 o10 VDD VSS lfsr_stage_zero
xs11 q10 CK RST rstb q11 o11 VDD VSS lfsr_stage_zero
xs12 q11 CK RST rstb q12 o12 VDD VSS lfsr_stage_one
xs13 q12 CK RST rstb q13 o13 VDD VSS lfsr_stage_zero
xs14 q13 CK RST rstb q14 o14 VDD VSS lfsr_stage_zero
xs15 q14 CK RST rstb q15 o15 VDD VSS lfsr_stage_one
* Stage 15 is built twice. The copy takes the complement of stage 14 and holds
* the complement of the seed bit, so D and DB come from matched paths.
xs15b o14 CK RST rstb q15b o15b VDD VSS lfsr_stage_zero

* LOCK-UP ESCAPE
* A slow supply ramp can leave every stage at 0, and the XOR then feeds 0 back for good.
* z rises only while every stage is low, and rst1 then sets stage 1 as the seed load does.
* The load of z is weak, so z takes 1.7 to 3.4 ns to reach mid-supply and stays under 14 mV
* while a single 1 shifts along the register (ss_hot and ff_hot, three mismatch samples each).
* The load's gate is RST to keep it off in sleep.
xzl z RST VDD VDD sg13_lv_pmos w=0.15u l=2u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; weak load, 1.5 uA at ss_hot to 3.5 uA at ff_hot into z at 0.4 V
xz1 z q1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; minimum, any high stage holds z low
xz2 z q2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz3 z q3 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz4 z q4 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz5 z q5 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz6 z q6 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz7 z q7 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz8 z q8 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz9 z q9 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz10 z q10 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz11 z q11 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz12 z q12 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz13 z q13 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz14 z q14 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xz15 z q15 VSS VSS sg13_lv_nmos w=0.15u l=0.13u as=0.051p ad=0.051p ps=0.98u pd=0.98u  ; same as xz1
xnorp1 norp RST VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; NOR of RST and z, drives one 0.5 um set device
xnorp2 rst1b z norp VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; same as xnorp1
xnorn1 rst1b RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; each input alone pulls rst1b low
xnorn2 rst1b z VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; same as xnorn1
xrst1p rst1 rst1b VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; drives one 0.5 um reset hold device
xrst1n rst1 rst1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  ; half of xrst1p

* OUTPUT DRIVERS
* The quad must never see D and DB low together, because the mixer tail then starves and
* each data edge kicks the driver bias (1.2 dB of chip ripple at ss_hot). The first stage
* falls fast and rises only after the other side has fallen, and the second stage rises
* fast and falls slowly, so D and DB cross at 0.96 to 0.99 V at ss_hot.
xda1p da q15 VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; weaker than xxcbn, so da rises only after dbb falls
xda1n da q15 VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; overpowers xxcbp, FO3
xda2p D da VDD VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; 80 fF of quad gates plus wire, 20-80 % rise 84 ps at ss_hot
xda2n D da VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; slow fall, 170 ps at ss_hot
xdb1p dbb q15b VDD VDD sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as xda1p
xdb1n dbb q15b VSS VSS sg13_lv_nmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u  ; same as xda1n
xdb2p DB dbb VDD VDD sg13_lv_pmos w=20u l=0.13u as=6.8p ad=6.8p ps=40.68u pd=40.68u  ; same as xda2p
xdb2n DB dbb VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  ; same as xda2n
* The cross-coupled pair also aligns the two paths, because the TSPC output rises one
* gate later than it falls.
xxcap dbb da VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; weak against xdb1n
xxcan dbb da VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; holds dbb low until da falls
xxcbp da dbb VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  ; same as xxcap
xxcbn da dbb VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; same as xxcan

* WIRES
cw_rstb rstb VSS 4f  ; wire, 40 um of M2 along the register
cw_xa xa VSS 0.3f  ; wire, M1 stub
cw_xb xb VSS 0.2f  ; wire, M1 stub
cw_xc xc VSS 0.2f  ; wire, M1 stub
cw_d1 d1 VSS 2f  ; wire, 20 um of M2 back to stage 1
cw_z z VSS 4f  ; wire, 40 um of M2 along the register, each detector NMOS at its stage's Q wire
cw_norp norp VSS 0.2f  ; wire, M1 stub
cw_rst1 rst1 VSS 0.5f  ; wire, 6 um of M1 to stage 1
cw_rst1b rst1b VSS 0.5f  ; wire, 6 um of M1 to stage 1
cw_o14 o14 VSS 1f  ; wire, 10 um of M2
cw_da da VSS 0.5f  ; wire, 6 um of M1
cw_dbb dbb VSS 0.5f  ; wire, 6 um of M1
cw_d D VSS 5f  ; wire, 50 um of M2 to the mixer quad
cw_db DB VSS 5f  ; wire, 50 um of M2 to the mixer quad
cw_ck CK VSS 15f  ; wire, 150 um of M2 along the register
cw_rst RST VSS 15f  ; wire, 150 um of M2 along the register
.ends lfsr

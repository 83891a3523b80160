Gazmit LFSR started from the all-zero state, 66 ns at 1 GHz
* Print step 5 ps, largest solver step 30 ps.

* SUPPLIES
vsupply vdd 0 {vdd}
rlfsr vdd vdd_lfsr 1
vdrive vdrive 0 {vdd}

* CLOCK AND RESET
* CK is held high for the first 1 ns, as in reset, so the stages start from the state set
* below. The kit's inv_1 alone cannot drive the register's clock at 1 GHz, so an inv_8
* follows it, a little weaker than the divider's output stage.
vck ck_in 0 pulse({vdd} 0 1n 100p 100p 400p 1n)
xck1 ck_drive ck_in vdrive 0 sg13g2_inv_1
xck2 ck ck_drive vdrive 0 sg13g2_inv_8
vrst rst_in 0 {vdd}
xrst rst rst_in vdrive 0 sg13g2_inv_1

* LFSR
xlfsr ck rst d db vdd_lfsr 0 lfsr
cd d 0 80f
cdb db 0 80f

* ALL-ZERO STATE
* Every stage holds 0 with CK high (x high, y low, O high), the copy of stage 15 holds 1,
* and z starts from VSS.
.ic v(xlfsr.xs1.x)={vdd} v(xlfsr.xs1.y)=0 v(xlfsr.o1)={vdd} v(xlfsr.q1)=0
.ic v(xlfsr.xs2.x)={vdd} v(xlfsr.xs2.y)=0 v(xlfsr.o2)={vdd} v(xlfsr.q2)=0
.ic v(xlfsr.xs3.x)={vdd} v(xlfsr.xs3.y)=0 v(xlfsr.o3)={vdd} v(xlfsr.q3)=0
.ic v(xlfsr.xs4.x)={vdd} v(xlfsr.xs4.y)=0 v(xlfsr.o4)={vdd} v(xlfsr.q4)=0
.ic v(xlfsr.xs5.x)={vdd} v(xlfsr.xs5.y)=0 v(xlfsr.o5)={vdd} v(xlfsr.q5)=0
.ic v(xlfsr.xs6.x)={vdd} v(xlfsr.xs6.y)=0 v(xlfsr.o6)={vdd} v(xlfsr.q6)=0
.ic v(xlfsr.xs7.x)={vdd} v(xlfsr.xs7.y)=0 v(xlfsr.o7)={vdd} v(xlfsr.q7)=0
.ic v(xlfsr.xs8.x)={vdd} v(xlfsr.xs8.y)=0 v(xlfsr.o8)={vdd} v(xlfsr.q8)=0
.ic v(xlfsr.xs9.x)={vdd} v(xlfsr.xs9.y)=0 v(xlfsr.o9)={vdd} v(xlfsr.q9)=0
.ic v(xlfsr.xs10.x)={vdd} v(xlfsr.xs10.y)=0 v(xlfsr.o10)={vdd} v(xlfsr.q10)=0
.ic v(xlfsr.xs11.x)={vdd} v(xlfsr.xs11.y)=0 v(xlfsr.o11)={vdd} v(xlfsr.q11)=0
.ic v(xlfsr.xs12.x)={vdd} v(xlfsr.xs12.y)=0 v(xlfsr.o12)={vdd} v(xlfsr.q12)=0
.ic v(xlfsr.xs13.x)={vdd} v(xlfsr.xs13.y)=0 v(xlfsr.o13)={vdd} v(xlfsr.q13)=0
.ic v(xlfsr.xs14.x)={vdd} v(xlfsr.xs14.y)=0 v(xlfsr.o14)={vdd} v(xlfsr.q14)=0
.ic v(xlfsr.xs15.x)={vdd} v(xlfsr.xs15.y)=0 v(xlfsr.o15)={vdd} v(xlfsr.q15)=0
.ic v(xlfsr.xs15b.x)=0 v(xlfsr.xs15b.y)={vdd} v(xlfsr.o15b)=0 v(xlfsr.q15b)={vdd}
.ic v(xlfsr.d1)=0 v(xlfsr.z)=0

* The trapezoidal rule at a reltol of 1e-3 with solver steps up to 30 ps, resampled to 5 ps,
* takes about a quarter of the CPU time of gear at 1e-4 with 5 ps steps. At ss_hot both gave
* the same chips and the same clock-to-data delay within 1 ps.
.option klu method=trap reltol=1e-3
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(d) v(db)
tran 5p 66n 0 30p
linearize v(ck) v(d) v(db)
wrdata lockup.txt v(ck) v(d) v(db)
.endc
.end

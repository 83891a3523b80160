Gazmit divider and LFSR with the enable cell, first 100 chips
* Print step 5 ps.

* SUPPLIES
vsupply vdd 0 {vdd}
vdiv vdd vdd_div 0
rdiv vdd_div vdd_divider 1
vlfsr vdd vdd_lf 0
rlfsr vdd_lf vdd_lfsr 1
ren vdd vdd_enable 1
vdrive vdrive 0 {vdd}

* EN AND KEY
ven en_in 0 pulse({vdd} 0 1n 100p 100p 200n 400n)
xen en en_in vdrive 0 sg13g2_inv_1
vkey key_in 0 pulse({vdd} 0 5n 100p 100p 200n 400n)
xkey key key_in vdrive 0 sg13g2_inv_1

* TANK
* 4 GHz from 1 ns after EN, 0.6 V common mode, 0.35 V peak a side
vtp tank_p 0 sin(0.6 0.35 4G 2n)
vtn tank_n 0 sin(0.6 -0.35 4G 2n)
rtp tank_p inp 100
rtn tank_n inn 100

* BLOCKS
xenable en key eni enb kick rst rstb keyon keyoff vdd_enable 0 enable
xdivider inp inn rst eni enb ck vdd_divider 0 divider
xlfsr ck rst d db vdd_lfsr 0 lfsr

* LOADS
celi eni 0 0.5p
celb enb 0 0.5p
ckick kick 0 5f
crstb rstb 0 20f
ckon keyon 0 160f   ; key switch series gates and wire
ckoff keyoff 0 45f  ; shunt and clamp gates and wire
cd d 0 80f
cdb db 0 80f


* KLU solves each step of the whole circuit in about two thirds of the time of the default solver.
.option klu
.control
set wr_singlescale
set wr_vecnames
save v(ck) v(d) v(db) v(rst) v(en) v(kick) i(vdiv) i(vlfsr)
tran 5p 130n
wrdata logic.txt v(ck) v(d) v(rst) v(db) v(en)
meas tran idiv avg i(vdiv) from=20n to=120n
meas tran ilfsr avg i(vlfsr) from=20n to=120n
let idiv_ma = idiv*1e3
let ilfsr_ma = ilfsr*1e3
print idiv_ma ilfsr_ma
.endc
.end

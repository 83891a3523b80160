Gazmit model check: the whole transmitter from enable at the trimmed VTUNE, 40 chips from 20 ns after enable, 10 ps print step
.include cells/transmitter.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN and KEY their real edges.
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 2n 100p 100p 1 2)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 0
xinv_key key key_in vctl 0 sg13g2_inv_1
vtune_in vtune_in 0 {vtune}
rtune vtune_in vtune 1k

* TRANSMITTER
xdut vdd 0 en key vtune rfout transmitter

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p  ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

* Same numerics as the burst.
.option klu reltol=1e-3 method=trap
.control
set wr_singlescale
set wr_vecnames
save v(en) v(rfout) v(xdut.tankp) v(xdut.tankn) v(xdut.ck) v(xdut.d)
tran 10p 64n
wrdata model_transmitter.txt v(en) v(rfout) v(xdut.tankp) v(xdut.tankn) v(xdut.ck) v(xdut.d)
.endc
.end

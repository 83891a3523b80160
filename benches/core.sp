Gazmit core alone: LO at 4.00 GHz through the LO buffer's loads, data held high, key on until 32 ns and off to 44 ns, 5 ps print step

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* LO
* A sine of the LO buffer's swing, 0.3 V peak per side about VDD - 0.3 V, behind copies of its
* 300 ohm loads, so the mixer's LO gates see the buffer's source impedance and edges.
vlop lop_src 0 sin({vdd-0.3} 0.3 4G 0 0 0)
vlon lon_src 0 sin({vdd-0.3} 0.3 4G 0 0 180)
xrlop lop_src lop 0 rppd w=1u l=0.88u
xrlon lon_src lon 0 rppd w=1u l=0.88u

* CONTROL INPUTS
* Kit inverters on a supply of their own drive the enables, the held data and the key pair.
vctl vctl 0 {vdd}
veni_in eni_in 0 0
xinv_eni eni eni_in vctl 0 sg13g2_inv_1
venb_in enb_in 0 {vdd}
xinv_enb enb enb_in vctl 0 sg13g2_inv_1
vd_in d_in 0 0
xinv_d d d_in vctl 0 sg13g2_inv_1
vdb_in db_in 0 {vdd}
xinv_db db db_in vctl 0 sg13g2_inv_1
vkeyon_in keyon_in 0 pulse(0 {vdd} 32n 100p 100p 1 2)
xinv_keyon keyon keyon_in vctl 0 sg13g2_inv_1
vkeyoff_in keyoff_in 0 pulse({vdd} 0 32n 100p 100p 1 2)
xinv_keyoff keyoff keyoff_in vctl 0 sg13g2_inv_1

* BIAS CURRENTS
* The bias cell's design values, into the core's diode-connected mirror inputs.
iimix vdd imix 100u
iidrv vdd idrv 200u

* CORE
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb rfout vdd 0 core

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p  ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50


* KLU solves each step of the whole circuit in about two thirds of the time of the default solver.
.option klu
.control
set wr_singlescale
set wr_vecnames
save v(rfout) v(lop) v(lon)
tran 5p 44n
wrdata core.txt v(rfout) v(lop) v(lon)
.endc
.end

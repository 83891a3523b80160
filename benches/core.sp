Gazmit core alone: bias from the bias cell, LO at 4.00 GHz through the LO buffer's loads, data held high, key on until 32 ns and off to 44 ns, 5 ps print step
.include cells/bias.spice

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

* BIAS
* The bias cell at the run's corner, enabled from the operating point with the rest of the bench,
* so no window waits for its start. IMIX and IDRV come within 1.4 % of the bias bench's, which
* starts from an enable edge, at the four corners. The VCO and LO buffer branches end in copies
* of those blocks' diode-connected mirror inputs.
xbias eni enb ivco ilo imix idrv vdd 0 bias
xvco_diode ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; the VCO's xdiode
xlo_diode ilo ilo 0 0 sg13_lv_nmos w=2u l=0.2u as=0.68p ad=0.68p ps=4.68u pd=4.68u      ; the LO buffer's xmref

* BIAS AMMETERS
viref_mix imix imix_core 0
viref_drv idrv idrv_core 0
cw_ivco ivco 0 4f          ; bias branches, 30 um of M2 each
cw_ilo ilo 0 4f
cw_imix imix_core 0 4f
cw_idrv idrv_core 0 4f

* CORE
xcore lop lon d db keyon keyoff eni enb imix_core idrv_core fb fb rfout vdd 0 core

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
save v(rfout) v(lop) v(lon) i(viref_mix) i(viref_drv)
tran 5p 44n
wrdata core.txt v(rfout) v(lop) v(lon)

* BIAS CURRENTS
* Means over the first 7 ns and over the key-on window, to show that the bias has settled.
let iref_mix = i(viref_mix)
let iref_drv = i(viref_drv)
meas tran mix_early avg iref_mix from=2n to=9n
meas tran mix_on avg iref_mix from=25n to=32n
meas tran drv_early avg iref_drv from=2n to=9n
meas tran drv_on avg iref_drv from=25n to=32n
let value = mix_on*1e6
echo i_mix_ua = $&value
let value = drv_on*1e6
echo i_drv_ua = $&value
let value = 100*(mix_on/mix_early - 1)
echo i_mix_drift_pct = $&value
let value = 100*(drv_on/drv_early - 1)
echo i_drv_drift_pct = $&value
.endc
.end

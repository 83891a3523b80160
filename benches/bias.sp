Gazmit bias: reference currents into the built blocks and their supply currents from enable, 45 ns at a 5 ps print step

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN, KEY and the held data their real edges.
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 2n 100p 100p 1 2)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 0
xinv_key key key_in vctl 0 sg13g2_inv_1
vdata_in data_in 0 0
xinv_d d data_in vctl 0 sg13g2_inv_1
xinv_db db d vctl 0 sg13g2_inv_1
vtune_in vtune_in 0 0.6
rtune vtune_in vtune 1k

* ENABLE AND REFERENCE
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias

* REFERENCE AMMETERS
viref_vco ivco ivco_in 0
viref_lo ilo ilo_in 0
viref_mix imix imix_in 0
viref_drv idrv idrv_in 0
cw_bias ivco_in 0 4f      ; bias branches, 30 um of M2 each
cw_bias_lo ilo_in 0 4f
cw_bias_mix imix_in 0 4f
cw_bias_drv idrv_in 0 4f

* SUPPLY AMMETERS
visup_vco vdd vdd_vco 0
visup_lo vdd vdd_lo 0
visup_div vdd vdd_div 0
visup_core vdd vdd_core 0

* VCO AND TANK LOADS
xvco vtune eni enb kick ivco_in tankp tankn vdd_vco 0 vco
xlo tankp tankn eni enb ilo_in lop lon vdd_lo 0 lo_buffer
xdiv tankp tankn rst eni enb ck vdd_div 0 divider
cw_tankp tankp 0 8f      ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn 0 8f      ; tank to LO buffer and divider, 60 um of M5
cck ck 0 120f            ; LFSR clock inputs
cw_lop lop 0 6f          ; LO buffer to mixer, 50 um of M4
cw_lon lon 0 6f          ; LO buffer to mixer, 50 um of M4

* CORE WITH ITS DATA HELD
xcore lop lon d db keyon keyoff eni enb imix_in idrv_in fb fb rfout vdd_core 0 core
xpad rfout bondpad
cpad rfout 0 0.2p                ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50


* KLU solves each step of the whole circuit in about two thirds of the time of the default solver.
* A looser reltol than the configuration's takes fewer steps.
.option klu reltol=1e-3
.control
save v(en) i(vsup) i(viref_vco) i(viref_lo) i(viref_mix) i(viref_drv) i(visup_vco) i(visup_lo) i(visup_div) i(visup_core)
tran 5p 45n
let iref_vco = i(viref_vco)
let iref_lo = i(viref_lo)
let iref_mix = i(viref_mix)
let iref_drv = i(viref_drv)
let isup_vco = i(visup_vco)
let isup_lo = i(visup_lo)
let isup_div = i(visup_div)
let isup_core = i(visup_core)
let isup = -i(vsup)

* CURRENTS AT 40 NS
* Each is the mean over 36 to 44 ns, whole cycles of the carrier and of the chip clock,
* because the supply currents carry their ripple.
meas tran ref_vco avg iref_vco from=36n to=44n
meas tran ref_lo avg iref_lo from=36n to=44n
meas tran ref_mix avg iref_mix from=36n to=44n
meas tran ref_drv avg iref_drv from=36n to=44n
meas tran sup_vco avg isup_vco from=36n to=44n
meas tran sup_lo avg isup_lo from=36n to=44n
meas tran sup_div avg isup_div from=36n to=44n
meas tran sup_core avg isup_core from=36n to=44n
meas tran sup_total avg isup from=36n to=44n
let value = ref_vco*1e6
echo i_ref_vco_ua = $&value
let value = ref_lo*1e6
echo i_ref_lo_ua = $&value
let value = ref_mix*1e6
echo i_ref_mix_ua = $&value
let value = ref_drv*1e6
echo i_ref_drv_ua = $&value
let value = sup_vco*1e3
echo i_vco_ma = $&value
let value = sup_lo*1e3
echo i_lo_ma = $&value
let value = sup_div*1e3
echo i_div_ma = $&value
let value = sup_core*1e3
echo i_core_ma = $&value
let value = sup_total*1e3
echo i_total_ma = $&value

set wr_singlescale
set wr_vecnames
wrdata bias.txt iref_vco iref_lo iref_mix iref_drv v(en)
.endc
.end

Gazmit tuning: VCO from enable, 45 ns runs at VTUNE 0.2 and 1.0 V, 5 ps print step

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
vtune_in vtune_in 0 0.2
rtune vtune_in vtune 1k

* ENABLE, REFERENCE AND VCO
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias
vvco_supply vdd vdd_vco 0                ; ammeter for the VCO alone
xvco vtune eni enb kick ivco tankp tankn vdd_vco 0 vco

* TANK LOADS
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
xdiv tankp tankn rst eni enb ck vdd 0 divider
ccw_tankp tankp 0 8f     ; tank to LO buffer and divider, 60 um of M5
ccw_tankn tankn 0 8f     ; tank to LO buffer and divider, 60 um of M5
cck ck 0 120f            ; LFSR clock inputs

* LO LOAD
* The core with its data held is the LO buffer's real load.
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb rfout vdd 0 core
xpad rfout bondpad
cpad rfout 0 0.2p                ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50


* KLU solves each step of the whole circuit in about two thirds of the time of the default solver.
* A looser reltol than the configuration's takes fewer steps. At a 5 ps step the trapezoidal
* rule read the tank within 0.04 % of a 2 ps gear run (carrier bench, tt), and gear at 5 ps
* read it 0.3 to 0.45 % low and damped it by up to 6 %.
.option klu reltol=1e-3 method=trap
.control
* The print step is also the largest time step. Both tuning rows keep more than 250 MHz of
* margin at every corner.
save v(en) v(tankp) v(tankn) v(vtune) v(vdd) v(xvco.tune_p) v(xvco.tail) i(vvco_supply)
set wr_singlescale
set wr_vecnames

* VTUNE 0.2 V
tran 5p 45n
wrdata tuning_low.txt v(tankp) v(tankn) v(en)
let common = (v(tankp) + v(tankn))/2
let gate_p = v(xvco.tune_p)
let bias_p = v(xvco.tune_p) - v(vtune)
let tail_vsd = v(vdd) - v(xvco.tail)
meas tran cm avg common from=35n to=45n
meas tran gate avg gate_p from=35n to=45n
meas tran varactor avg bias_p from=35n to=45n
meas tran peak max v(tankp) from=35n to=45n
meas tran trough min v(tankp) from=35n to=45n
meas tran tail avg tail_vsd from=35n to=45n
meas tran supply avg i(vvco_supply) from=35n to=45n
echo tank_cm_vtune02_v = $&cm
echo varactor_gate_vtune02_v = $&gate
echo varactor_bias_vtune02_v = $&varactor
let value = (peak - trough)/2
echo amplitude_se_vtune02_v = $&value
echo tail_vsd_vtune02_v = $&tail
let value = supply*1e3
echo vco_supply_vtune02_ma = $&value

* VTUNE 1.0 V
alter vtune_in dc = 1.0
tran 5p 45n
wrdata tuning_high.txt v(tankp) v(tankn) v(en)
let common = (v(tankp) + v(tankn))/2
let gate_p = v(xvco.tune_p)
let bias_p = v(xvco.tune_p) - v(vtune)
let tail_vsd = v(vdd) - v(xvco.tail)
meas tran cm avg common from=35n to=45n
meas tran gate avg gate_p from=35n to=45n
meas tran varactor avg bias_p from=35n to=45n
meas tran peak max v(tankp) from=35n to=45n
meas tran trough min v(tankp) from=35n to=45n
meas tran tail avg tail_vsd from=35n to=45n
meas tran supply avg i(vvco_supply) from=35n to=45n
echo tank_cm_vtune10_v = $&cm
echo varactor_gate_vtune10_v = $&gate
echo varactor_bias_vtune10_v = $&varactor
let value = (peak - trough)/2
echo amplitude_se_vtune10_v = $&value
echo tail_vsd_vtune10_v = $&tail
let value = supply*1e3
echo vco_supply_vtune10_ma = $&value

.endc
.end

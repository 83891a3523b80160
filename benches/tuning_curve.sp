Gazmit tuning curve: VCO from enable at VTUNE 0.2 to 1.0 V in 0.1 V steps, 24 ns runs at a 5 ps print step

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
xvco vtune eni enb kick ivco tankp tankn vdd 0 vco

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

* Same solver, rule and step as the tuning bench, so both read the tank alike.
.option klu reltol=1e-3 method=trap
.control
save v(tankp) v(tankn)

* VTUNE SWEEP
* The frequency is read from the rising zero crossings of the tank over 19 to 24 ns. The cycles
* between the first and the last crossing are counted with the period of the first eight.
foreach tag 02 03 04 05 06 07 08 09 10
  let tune = $tag/10
  alter vtune_in dc = $&tune
  tran 5p 24n
  let tank = v(tankp) - v(tankn)
  meas tran edge_first when tank=0 rise=1 td=19n
  meas tran edge_ninth when tank=0 rise=9 td=19n
  meas tran edge_last when tank=0 rise=last
  let period = (edge_ninth - edge_first)/8
  let cycles = floor((edge_last - edge_first)/period + 0.5)
  let value = cycles/(edge_last - edge_first)/1e9
  echo f_vtune{$tag}_ghz = $&value
  destroy all
end
.endc
.end

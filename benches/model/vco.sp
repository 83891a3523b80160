Gazmit model blocks: VTUNE trimmed to 4.00 GHz on the VCO at its loads, then the core's carrier with the data held high and low, 10 ps print step
.param dhigh=1

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN, KEY and the held data their real edges.
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 1n 100p 100p 1 2)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 0
xinv_key key key_in vctl 0 sg13g2_inv_1
vd_in d_in 0 {vdd*(1-dhigh)}
xinv_d d d_in vctl 0 sg13g2_inv_1
vdb_in db_in 0 {vdd*dhigh}
xinv_db db db_in vctl 0 sg13g2_inv_1
vtune_in vtune_in 0 0.6
rtune vtune_in vtune 1k

* CELLS
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias
xvco vtune eni enb kick ivco tankp tankn vdd 0 vco
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
xdiv tankp tankn rst eni enb ck vdd 0 divider
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb rfout vdd 0 core

* ROUTING
cw_tankp tankp 0 8f  ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn 0 8f
cw_lop lop 0 6f  ; LO buffer to mixer, 50 um of M4
cw_lon lon 0 6f
cw_d d 0 10f  ; data to the mixer quad, 80 um of M3
cw_db db 0 10f
cck ck 0 120f  ; LFSR clock inputs and wire

* THERMOMETER
* Reads the deck's temperature for the first VTUNE guess. It touches no cell.
bthermometer thermometer 0 v=temper

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p  ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

* Same numerics as the burst, so that the 40-chip run at this VTUNE reads the same carrier.
.option klu reltol=1e-3 method=trap
.control
set wr_singlescale
set wr_vecnames

* FIRST GUESS
* The burst trims of the four corners, picked by the deck's supply and temperature.
op
let corner_vdd = v(vsup)
let corner_temp = v(thermometer)
set guess = 0.655
if corner_vdd < 1.14
  if corner_temp > 30
    set guess = 0.688
  else
    set guess = 0.752
  end
end
if corner_vdd > 1.26
  set guess = 0.547
end
destroy all

* VTUNE SEARCH ON THE DATA-HIGH RUN
* Secant steps on 25 ns runs, the frequency read over 12 cycles from 21 ns. The converged run is
* the data-high record, and its last 4 ns are the phasor window.
let target = 4e9
let tune = $guess
let tune_last = 0
let freq_last = 0
let trials = 0
let converged = 0
while trials < 6
  alter vtune_in dc = $&tune
  save v(rfout) v(tankp) v(tankn)
  tran 10p 25n
  let tank = v(tankp) - v(tankn)
  meas tran cycle_first when tank=0 rise=1 td=21n
  meas tran cycle_last when tank=0 rise=13 td=21n
  let freq = 12/(cycle_last - cycle_first)
  let trials = trials + 1
  if abs(freq/target - 1) < 2.5e-3
    let converged = 1
    break
  end
  if trials eq 1
    let slope = -2.35e9
  else
    let slope = (freq - freq_last)/(tune - tune_last)
  end
  let tune_last = tune
  let freq_last = freq
  let tune = tune + (target - freq)/slope
  if tune < 0.1
    let tune = 0.1
  end
  if tune > 1.1
    let tune = 1.1
  end
  destroy all
end
if converged eq 0
  echo model: the VTUNE search did not reach 4.00 GHz within 0.25 % in 6 trials
  quit 1
end
echo vtune_v = $&tune
echo trim_trials = $&trials
wrdata model_high.txt v(rfout) v(tankp) v(tankn)

* DATA LOW
* reset re-reads the deck, so VTUNE is set again.
alterparam dhigh=0
reset
alter vtune_in dc = $&tune
save v(rfout) v(tankp) v(tankn)
tran 10p 25n
wrdata model_low.txt v(rfout) v(tankp) v(tankn)
.endc
.end

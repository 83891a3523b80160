Gazmit carrier: VTUNE checked at 4.00 GHz on the data-low run (22.5 ns), then the data-high run (30 ns, key off from 22.5 ns), EN at 1 ns, 10 ps print step
.param dhigh=1

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN, KEY and the held data their real edges.
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 1n 100p 100p 1 2)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 pulse(0 {vdd} 22.5n 100p 100p 1 2)  ; key off at 22.5 ns for the on/off window
xinv_key key key_in vctl 0 sg13g2_inv_1
vd_in d_in 0 {vdd*(1-dhigh)}
xinv_d d d_in vctl 0 sg13g2_inv_1
vdb_in db_in 0 {vdd*dhigh}
xinv_db db db_in vctl 0 sg13g2_inv_1
vtune_in vtune_in 0 0.6
rtune vtune_in vtune 1k

* CELLS
* The VCO's OUTP and OUTN are ports, so no node xvco.outp exists, and the records carry tankp and tankn.
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias
xvco vtune eni enb kick ivco tankp tankn vdd 0 vco
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
xcore lop lon d db keyon keyoff eni enb imix idrv rfout vdd 0 core
xdiv tankp tankn rst eni enb ck vdd 0 divider  ; the tank's other load
cw_ck ck 0 4f

* ROUTING
cw_tankp tankp 0 8f  ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn 0 8f
cw_lop lop 0 6f  ; LO buffer to mixer, 50 um of M4
cw_lon lon 0 6f
cw_d d 0 10f  ; data to the mixer quad, 80 um of M3
cw_db db 0 10f

* THERMOMETER
* Reads the deck's temperature for the first VTUNE guess. It touches no cell.
bthermometer thermometer 0 v=temper

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p  ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

* A looser reltol halves the 124 runs of this bench. On the worst tt sample it moved the
* suppression by 0.2 dB (39.34 against 39.17 dB at 1e-4). KLU takes each step of the
* extracted core in about half the time of the default solver.
* The trapezoidal rule with the internal step held to 14 ps reads the tank 0.9 % below a 2 ps
* gear run and its amplitude within 0.2 %, in about 60 % of the CPU of gear at 10 ps, which
* read the tank 1.5 % below and damped the swing by 2 %. Suppression is a ratio of two
* phasors at one frequency, and the check below holds the frequency as these numerics read it.
.option reltol=1e-3 klu method=trap

.control
set wr_singlescale
set wr_vecnames

* FIRST GUESS
* Typed from the nominal trims of the four corners and picked by the supply and temperature
* that the deck runs at, so that a mismatch sample needs no second run. One guess for all
* corners cost a second run at three of them, 40 % more CPU there. Elsewhere the tt guess
* stands and the secant steps below take over.
alterparam dhigh=0
reset
* The guess is kept as a variable, because destroy drops the vectors of the op plot.
op
let corner_vdd = v(vsup)
let corner_temp = v(thermometer)
set guess = 0.649
if corner_vdd < 1.14
  if corner_temp > 30
    set guess = 0.680
  else
    set guess = 0.742
  end
end
if corner_vdd > 1.26
  set guess = 0.535
end
destroy all

* VTUNE CHECK ON THE DATA-LOW RUN
* The frequency is read over 6 cycles from 20 ns, which is 5 ns after the key opens at the
* slowest corner, so that a guess as low as 2.8 GHz still ends inside the run. Only outside
* 1 % is a secant step taken, and only the short data-low run is repeated. The typed slope of
* the first step, -2.4 GHz/V, lands within 0.4 % of 4.00 GHz from 3.70 or 4.18 GHz.
* Suppression is a ratio of two phasors at one frequency.
let target = 4e9
let tune = $guess
let tune_last = 0
let freq_last = 0
let runs = 0
let trimmed = 0
while runs < 3
  alter vtune_in dc = $&tune
  save v(rfout) v(tankp) v(tankn)
  tran 10p 22.5n 0 14p
  let tank = v(tankp) - v(tankn)
  meas tran cycle_first when tank=0 rise=1 td=20n
  meas tran cycle_last when tank=0 rise=7 td=20n
  let freq = 6/(cycle_last - cycle_first)
  let runs = runs + 1
  if abs(freq/target - 1) < 0.01
    let trimmed = 1
    break
  end
  if runs eq 1
    let slope = -2.4e9
  else
    let slope = (freq - freq_last)/(tune - tune_last)
  end
  let tune_last = tune
  let freq_last = freq
  let tune = tune + (target - freq)/slope
  destroy all
end
if trimmed eq 0
  echo carrier: the VCO is not within 1 % of 4.00 GHz after 3 runs
  quit 1
end
echo vtune_v = $&tune
echo trim_runs = $&runs
let value = freq/1e9
echo trim_carrier_ghz = $&value
wrdata carrier_low.txt v(rfout) v(tankp) v(tankn)

* DATA HIGH, KEY OFF AFTER 22.5 NS
* The same stimulus up to 22.5 ns, so both data runs share the phasor window. reset re-reads
* the deck, so VTUNE is set again.
alterparam dhigh=1
reset
alter vtune_in dc = $&tune
save v(rfout) v(tankp) v(tankn) v(xcore.sop) v(xcore.mixp)
tran 10p 30n 0 14p
wrdata carrier_high.txt v(rfout) v(tankp) v(tankn)

* Carrier at the driver input and across the key switch, projected on the tank voltage and
* its derivative so that no frequency has to be assumed.
linearize v(xcore.sop) v(xcore.mixp) v(tankp) v(tankn)
let on = (time ge 20n) and (time le 22.5n)
let ref = v(tankp) - v(tankn)
let quad = deriv(ref)
let a_ref = sqrt(2*mean(on*ref*ref)/mean(on))
let a_quad = sqrt(2*mean(on*quad*quad)/mean(on))
let switch_out = sqrt((mean(on*v(xcore.sop)*ref)/mean(on*ref*ref)*a_ref)^2 + (mean(on*v(xcore.sop)*quad)/mean(on*quad*quad)*a_quad)^2)
let mixer = sqrt((mean(on*v(xcore.mixp)*ref)/mean(on*ref*ref)*a_ref)^2 + (mean(on*v(xcore.mixp)*quad)/mean(on*quad*quad)*a_quad)^2)
let v_driver_input_db = db(switch_out)
let key_switch_db = db(switch_out/mixer)
print v_driver_input_db key_switch_db
.endc
.end

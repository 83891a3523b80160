Gazmit restart: VTUNE trimmed to 4.00 GHz, then EN high 40 ns, low for sleep ns and high again, 10 ps print step
.include cells/transmitter.spice
.param sleep=3
.csparam stop={165n+sleep*1n}

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN and KEY their real edges. The second burst
* is given the same 123 ns after its EN rise as the burst bench gives its only one.
vctl vctl 0 {vdd}
ven_in en_in 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 42n 0 42.1n {vdd} {42n+sleep*1n} {vdd} {42.1n+sleep*1n} 0)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 0
xinv_key key key_in vctl 0 sg13g2_inv_1
vtune_in vtune_in 0 0.6
rtune vtune_in vtune 1k

* TRANSMITTER
xdut vdd 0 en key vtune rfout transmitter

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p                ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

* Solver settings as in the burst bench.
.option klu reltol=1e-3 method=trap
.control
set wr_singlescale
set wr_vecnames

* VTUNE SEARCH
* The trials end at 20 ns, before EN falls, so they are those of the burst bench.
* Secant steps on trial runs of 20 ns, with the frequency read over 12 cycles from 16 ns, after
* the carrier has settled within 0.5 % (7 to 12 ns after EN over the corners). 12 cycles end
* inside the run down to 3.3 GHz.
* The first guess is the tt trim and the first step takes a typed slope of -2.35 GHz/V, the
* slope near 4 GHz at the slow corners, so tt needs one trial and the slow corners two.
* The trial tolerance is 0.25 %, half the trim window, because the frequency of the full run
* is read again over the chips.
let target = 4e9
let tune = 0.655
let tune_last = 0
let freq_last = 0
let trials = 0
let converged = 0
while trials < 6
  alter vtune_in dc = $&tune
  save v(xdut.tankp) v(xdut.tankn)
  tran 10p 20n
  let tank = v(xdut.tankp) - v(xdut.tankn)
  meas tran cycle_first when tank=0 rise=1 td=16n
  meas tran cycle_last when tank=0 rise=13 td=16n
  let freq = 12/(cycle_last - cycle_first)
  let trials = trials + 1
  let value = freq/1e9
  echo trim_vtune_{$&trials}_v = $&tune
  echo trim_carrier_{$&trials}_ghz = $&value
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
  echo restart: the VTUNE search did not reach 4.00 GHz within 0.25 % in 6 trials
  quit 1
end
echo vtune_v = $&tune
echo trim_trials = $&trials

* RESTART
alter vtune_in dc = $&tune
save v(en) v(rfout) v(xdut.tankp) v(xdut.tankn) v(xdut.ck) v(xdut.d) v(xdut.keyon) i(vsup) v(vsup)
tran 10p $&stop
let isup = -i(vsup)
wrdata restart.txt v(en) v(rfout) v(xdut.tankp) v(xdut.tankn) v(xdut.ck) v(xdut.d) isup v(vsup) v(xdut.keyon)
.endc
.end

Gazmit varactor: C-V of three candidates at 4 GHz over VTUNE 0.2 to 1.0 V

* Every candidate is biased as a VCO would use it, well side on VTUNE, gate side AC coupled
* to a tank node at the working common mode and returned to its DC bias through rppd. The bare
* devices are driven at the gate, the branches through the coupling capacitor. The capacitance
* at the working amplitude (0.3 V peak on the gate, about 0.4 V on the tank) is the
* quasi-static fundamental, C averaged over the swing with weight sin^2, in series with the
* coupling capacitor. A transient cannot stand in, because the svaricap well diode stops
* ngspice at the initial timepoint at 85 C.
*
* The tank common mode is taken as 0.46 V, the VCO's at tt (0.44 to 0.47 V over the corners
* in the tuning bench).

* TUNING VOLTAGE AND SUPPLY
vtune vtune 0 0.6
vsupply vdd 0 {vdd}

* LV PMOS AS THE VCO USES IT: DEPLETION AND INVERSION
* Source, drain and well on VTUNE, gate returned to 0.70 of the tank common mode by a divider
* between the tank node and VSS, so the gate sits below the well over most of the range.
* The bare device's gate bias comes from a copy of the divider, buffered.
vlv_cm lv_cm 0 0.46
xlv_dx lv_cm lv_div 0 rppd w=0.5u l=2.55u
xlv_dg lv_div 0 0 rppd w=0.5u l=6.32u
elv_bias lv_bias 0 lv_div 0 1
vlv_bare lv_bare lv_bias dc 0 ac 1
xlv_bare vtune lv_bare vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vlv_tank lv_tank 0 dc 0.46 ac 1
xlv_cc lv_tank lv_gate cap_cmim w=44u l=44u
xlv_rx lv_tank lv_gate 0 rppd w=0.5u l=2.55u
xlv_rg lv_gate 0 0 rppd w=0.5u l=6.32u
xlv vtune lv_gate vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* The same bare device on its own gate source, for the sweep over gate-to-well voltage.
vsw_bare sw_bare 0 dc 0 ac 1
xsw_bare vtune sw_bare vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* LV PMOS IN ACCUMULATION
* The same device with its gate returned to VDD, above the well: VDD - VTUNE of 0.1 to 1.1 V
* accumulates the channel, and the capacitance falls as VTUNE rises. A VCO would need an
* EN-gated switch for this gate bias, and the bias follows VDD.
vacc_supply acc_supply 0 {vdd}
vacc_bare acc_bare acc_supply dc 0 ac 1
xacc_bare vtune acc_bare vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vacc_tank acc_tank 0 dc 0.46 ac 1
xacc_cc acc_tank acc_gate cap_cmim w=44u l=44u
xacc_rg acc_gate vdd 0 rppd w=0.5u l=2.2u
xacc vtune acc_gate vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* HV SVARICAP, BOTH GATES TIED
* Sized for about the same maximum capacitance as the lv candidate, gates returned to VSS.
vhv_bare hv_bare 0 dc 0 ac 1
xhv_bare hv_bare vtune hv_bare 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10
vhv_tank hv_tank 0 dc 0.46 ac 1
xhv_cc hv_tank hv_gate cap_cmim w=44u l=44u
xhv_rg hv_gate 0 0 rppd w=0.5u l=2.2u
xhv hv_gate vtune hv_gate 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10

.control
let omega = 2*pi*4e9
let tunes = vector(5)*0.2 + 0.2
let points = 16
let phases = (vector(points) + 0.5)*pi/points
let weights = 2*sin(phases)^2/points
let lv_bare_ff = vector(5)
let lv_branch_ff = vector(5)
let lv_swing_ff = vector(5)
let acc_bare_ff = vector(5)
let acc_branch_ff = vector(5)
let acc_swing_ff = vector(5)
let hv_bare_ff = vector(5)
let hv_branch_ff = vector(5)
let hv_swing_ff = vector(5)
let lv_sum = 0
let acc_sum = 0
let hv_sum = 0
let gate = 0
let j = 0
let coupling = 1.5e-3*44*44*1e-12 + 4*44*40e-18
let k = 0
while k < 5
  let level = tunes[k]
  alter vtune dc = level

* SMALL SIGNAL
  alter vlv_bare dc = 0
  alter vacc_bare dc = 0
  alter vhv_bare dc = 0
  ac lin 1 4e9 4e9
  let lv_bare_ff[k] = mean(-imag(i(vlv_bare))/omega*1e15)
  let lv_branch_ff[k] = mean(-imag(i(vlv_tank))/omega*1e15)
  let acc_bare_ff[k] = mean(-imag(i(vacc_bare))/omega*1e15)
  let acc_branch_ff[k] = mean(-imag(i(vacc_tank))/omega*1e15)
  let hv_bare_ff[k] = mean(-imag(i(vhv_bare))/omega*1e15)
  let hv_branch_ff[k] = mean(-imag(i(vhv_tank))/omega*1e15)

* WORKING AMPLITUDE
  let lv_sum = 0
  let acc_sum = 0
  let hv_sum = 0
  let j = 0
  while j < points
    let gate = 0.3*cos(phases[j])
    alter vlv_bare dc = gate
    alter vacc_bare dc = gate
    alter vhv_bare dc = gate
    ac lin 1 4e9 4e9
    let lv_sum = lv_sum + weights[j]*mean(-imag(i(vlv_bare))/omega)
    let acc_sum = acc_sum + weights[j]*mean(-imag(i(vacc_bare))/omega)
    let hv_sum = hv_sum + weights[j]*mean(-imag(i(vhv_bare))/omega)
    let j = j + 1
  end
  let lv_swing_ff[k] = 1e15*lv_sum*coupling/(lv_sum + coupling)
  let acc_swing_ff[k] = 1e15*acc_sum*coupling/(acc_sum + coupling)
  let hv_swing_ff[k] = 1e15*hv_sum*coupling/(hv_sum + coupling)
  let k = k + 1
end

* C-V TABLE
let k = 0
foreach label v02 v04 v06 v08 v10
  let value = lv_bare_ff[k]
  echo c_lvpmos_{$label}_ff = $&value
  let value = lv_branch_ff[k]
  echo c_lvpmos_branch_{$label}_ff = $&value
  let value = lv_swing_ff[k]
  echo c_lvpmos_swing_{$label}_ff = $&value
  let value = acc_bare_ff[k]
  echo c_lvacc_{$label}_ff = $&value
  let value = acc_branch_ff[k]
  echo c_lvacc_branch_{$label}_ff = $&value
  let value = acc_swing_ff[k]
  echo c_lvacc_swing_{$label}_ff = $&value
  let value = hv_bare_ff[k]
  echo c_hvsvar_{$label}_ff = $&value
  let value = hv_branch_ff[k]
  echo c_hvsvar_branch_{$label}_ff = $&value
  let value = hv_swing_ff[k]
  echo c_hvsvar_swing_{$label}_ff = $&value
  let k = k + 1
end

* RATIOS
let ratio = vecmax(lv_bare_ff)/vecmin(lv_bare_ff)
echo ratio_lvpmos = $&ratio
let ratio = vecmax(lv_branch_ff)/vecmin(lv_branch_ff)
echo ratio_lvpmos_branch = $&ratio
let ratio = vecmax(lv_swing_ff)/vecmin(lv_swing_ff)
echo ratio_lvpmos_swing = $&ratio
let ratio = vecmax(acc_bare_ff)/vecmin(acc_bare_ff)
echo ratio_lvacc = $&ratio
let ratio = vecmax(acc_branch_ff)/vecmin(acc_branch_ff)
echo ratio_lvacc_branch = $&ratio
let ratio = vecmax(acc_swing_ff)/vecmin(acc_swing_ff)
echo ratio_lvacc_swing = $&ratio
let ratio = vecmax(hv_bare_ff)/vecmin(hv_bare_ff)
echo ratio_hvsvar = $&ratio
let ratio = vecmax(hv_branch_ff)/vecmin(hv_branch_ff)
echo ratio_hvsvar_branch = $&ratio
let ratio = vecmax(hv_swing_ff)/vecmin(hv_swing_ff)
echo ratio_hvsvar_swing = $&ratio

* BARE LV PMOS OVER GATE-TO-WELL VOLTAGE, WELL AT 0.6 V
* Where the capacitance has its depletion minimum and where accumulation (gate above the
* well) lifts it again.
alter vtune dc = 0.6
let k = 0
foreach label m10 m08 m06 m04 m03 m02 m01 p00 p01 p02 p03 p04 p06 p08 p10
  let vgw = -1.0
  if k = 1
    let vgw = -0.8
  end
  if k = 2
    let vgw = -0.6
  end
  if k = 3
    let vgw = -0.4
  end
  if k = 4
    let vgw = -0.3
  end
  if k = 5
    let vgw = -0.2
  end
  if k = 6
    let vgw = -0.1
  end
  if k = 7
    let vgw = 0
  end
  if k = 8
    let vgw = 0.1
  end
  if k = 9
    let vgw = 0.2
  end
  if k = 10
    let vgw = 0.3
  end
  if k = 11
    let vgw = 0.4
  end
  if k = 12
    let vgw = 0.6
  end
  if k = 13
    let vgw = 0.8
  end
  if k = 14
    let vgw = 1.0
  end
  let value = 0.6 + vgw
  alter vsw_bare dc = value
  ac lin 1 4e9 4e9
  let value = mean(-imag(i(vsw_bare))/omega*1e15)
  echo c_lvpmos_vgw_{$label}_ff = $&value
  let k = k + 1
end

* GATE BIAS OF THE VCO'S DEVICE
op
let value = v(lv_div)
echo lvpmos_gate_v = $&value
.endc
.end

Gazmit varactor: C-V of the two candidates at 4 GHz over VTUNE 0.2 to 1.0 V

* Both candidates are biased as the VCO uses them: gate side returned to VSS through rppd,
* well side on VTUNE. The bare devices are driven at the gate, the branches through the
* coupling capacitor from a tank node at its working common mode. The capacitance at the
* working amplitude (0.3 V peak on the gate, about 0.4 V on the tank) is the quasi-static
* fundamental, C averaged over the swing with weight sin^2, in series with the coupling
* capacitor. A transient cannot stand in, because the svaricap well diode stops ngspice
* at the initial timepoint at 85 C.

* TUNING VOLTAGE
vtune vtune 0 0.6

* LV PMOS, SOURCE, DRAIN AND WELL TIED
vlv_bare lv_bare 0 dc 0 ac 1
xlv_bare vtune lv_bare vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vlv_tank lv_tank 0 dc 0.47 ac 1
xlv_cc lv_tank lv_gate cap_cmim w=44u l=44u
xlv_rg lv_gate 0 0 rppd w=0.5u l=2.2u
xlv vtune lv_gate vtune vtune sg13_lv_pmos w=5u l=1u m=28 as=1.7p ad=1.7p ps=10.68u pd=10.68u

* HV SVARICAP, BOTH GATES TIED
* Sized for about the same maximum capacitance as the lv candidate.
vhv_bare hv_bare 0 dc 0 ac 1
xhv_bare hv_bare vtune hv_bare 0 sg13_hv_svaricap w=9.74u l=0.8u Nx=10
vhv_tank hv_tank 0 dc 0.47 ac 1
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
let hv_bare_ff = vector(5)
let hv_branch_ff = vector(5)
let hv_swing_ff = vector(5)
let lv_sum = 0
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
  alter vhv_bare dc = 0
  ac lin 1 4e9 4e9
  let lv_bare_ff[k] = mean(-imag(i(vlv_bare))/omega*1e15)
  let lv_branch_ff[k] = mean(-imag(i(vlv_tank))/omega*1e15)
  let hv_bare_ff[k] = mean(-imag(i(vhv_bare))/omega*1e15)
  let hv_branch_ff[k] = mean(-imag(i(vhv_tank))/omega*1e15)

* WORKING AMPLITUDE
  let lv_sum = 0
  let hv_sum = 0
  let j = 0
  while j < points
    let gate = 0.3*cos(phases[j])
    alter vlv_bare dc = gate
    alter vhv_bare dc = gate
    ac lin 1 4e9 4e9
    let lv_sum = lv_sum + weights[j]*mean(-imag(i(vlv_bare))/omega)
    let hv_sum = hv_sum + weights[j]*mean(-imag(i(vhv_bare))/omega)
    let j = j + 1
  end
  let lv_swing_ff[k] = 1e15*lv_sum*coupling/(lv_sum + coupling)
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
let ratio = vecmax(hv_bare_ff)/vecmin(hv_bare_ff)
echo ratio_hvsvar = $&ratio
let ratio = vecmax(hv_branch_ff)/vecmin(hv_branch_ff)
echo ratio_hvsvar_branch = $&ratio
let ratio = vecmax(hv_swing_ff)/vecmin(hv_swing_ff)
echo ratio_hvsvar_swing = $&ratio
.endc
.end

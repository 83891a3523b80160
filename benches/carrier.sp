Gazmit carrier: the enabled bias, LO buffer and core from their operating point, LO at 4.00 GHz at the VCO's swing, data low (8.5 ns) then high (16.5 ns, key off from 9 ns), 10 ps print step
.param dhigh=1

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own hold EN high from the operating point, hold the data
* and key the switch off at 9 ns for the on/off window.
vctl vctl 0 {vdd}
ven_in en_in 0 0
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 pulse(0 {vdd} 9n 100p 100p 1 2)
xinv_key key key_in vctl 0 sg13g2_inv_1
vd_in d_in 0 {vdd*(1-dhigh)}
xinv_d d d_in vctl 0 sg13g2_inv_1
vdb_in db_in 0 {vdd*dhigh}
xinv_db db db_in vctl 0 sg13g2_inv_1

* TANK
* Suppression is set by the LO buffer, the core and their mismatch, not by the VCO, so the tank is
* a 4.00 GHz sine of the VCO's swing, 0.84 V differential peak (the model bench's VCO reads 0.79
* to 0.86 V over the corners in the clean-clone run of bdba689). The LO buffer's input is about
* 45 fF, which the VCO's tank takes into its own capacitance, so the sine reaches it through
* about 100 ohm of rppd (97 ohm at tt), 0.6 % and 6 degrees from the source, and its DC only
* charges the input coupling caps.
vtank_p tank_p 0 sin(0.45 0.42 4G 0 0 0)
vtank_n tank_n 0 sin(0.45 0.42 4G 0 0 180)
xrtank_p tank_p tankp 0 rppd w=2u l=0.48u
xrtank_n tank_n tankn 0 rppd w=2u l=0.48u

* CELLS
* The VCO's bias branch ends in a diode of the VCO's mirror size, so the reference carries its
* real load. The divider is left out with the VCO, since neither touches the LO buffer's input.
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias
xvco_diode ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; the VCO's xdiode
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb rfout vdd 0 core

* ROUTING
cw_tankp tankp 0 8f  ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn 0 8f
cw_lop lop 0 6f  ; LO buffer to mixer, 50 um of M4
cw_lon lon 0 6f
cw_d d 0 10f  ; data to the mixer quad, 80 um of M3
cw_db db 0 10f

* OUTPUT LOAD
xpad rfout bondpad
cpad rfout 0 0.2p  ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

* KLU takes each step of the extracted core in about half the time of the default solver. The
* trapezoidal rule at reltol 1e-3 with the internal step held to 14 ps is the numerics of the
* bench that woke the whole transmitter, which read the suppression within 0.2 dB of 1e-4.
.option reltol=1e-3 klu method=trap

.control
set wr_singlescale
set wr_vecnames

* DATA LOW
* Both runs start from the same enabled operating point with the same stimulus, so they share
* the phasor window of 6 to 8.5 ns. By then the coupling caps have settled: windows at 9 to 11.5
* and 12 to 14.5 ns read two tt mismatch samples within 0.07 dB (44.4 dB) and 1.2 dB (58 dB).
alterparam dhigh=0
reset
save v(rfout) v(tankp) v(tankn)
tran 10p 8.5n 0 14p
wrdata carrier_low.txt v(rfout) v(tankp) v(tankn)

* DATA HIGH, KEY OFF FROM 9 NS
alterparam dhigh=1
reset
save v(rfout) v(tankp) v(tankn) v(xcore.sop) v(xcore.mixp)
tran 10p 16.5n 0 14p
wrdata carrier_high.txt v(rfout) v(tankp) v(tankn)

* Carrier at the driver input and across the key switch, projected on the tank voltage and
* its derivative so that no frequency has to be assumed.
linearize v(xcore.sop) v(xcore.mixp) v(tankp) v(tankn)
let on = (time ge 6n) and (time le 8.5n)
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

Gazmit stability: loop gains of the bias reference and of the driver's output bias, each broken at one node, enabled, into the built blocks

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own hold EN, KEY and the data high.
vctl vctl 0 {vdd}
ven_in en_in 0 0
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
cw_bias ivco 0 4f         ; bias branches, 30 um of M2 each
cw_bias_lo ilo 0 4f
cw_bias_mix imix 0 4f
cw_bias_drv idrv 0 4f

* BLOCKS
xvco vtune eni enb kick ivco tankp tankn vdd 0 vco
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
cw_tankp tankp 0 8f       ; tank to LO buffer and divider, 60 um of M5
cw_tankn tankn 0 8f
cw_lop lop 0 6f           ; LO buffer to mixer, 50 um of M4
cw_lon lon 0 6f
xcore lop lon d db keyon keyoff eni enb imix idrv fbo fbi rfout vdd 0 core

* DRIVER LOOP BREAK
* The driver's bias loop leaves the core between FBO and FBI.
vdprobe fbi fbo dc 0 ac 0
idprobe 0 fbo dc 0 ac 0

* KICK TRIP
* Copies of the driver's sense pair, with the sense gate swept, read the level of rep at which
* the kick ends.
xtrip_p trip xcore.xdriver.pg vdd vdd sg13_lv_pmos w=2u l=0.3u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtrip_n trip trip_gate 0 0 sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
vtrip trip_gate 0 0
xpad rfout bondpad
cpad rfout 0 0.2p                ; pad capacitance, the kit's bondpad model is empty
xesd_vdd vdd rfout 0 diodevdd_2kv
xesd_vss vdd rfout 0 diodevss_2kv
rload rfout 0 50

.control
save v(xbias.core) v(xbias.follow_gate) v(xbias.ref_gate) v(xbias.pgate) v(xbias.start) i(v.xbias.vprobe)
+ v(fbo) v(fbi) i(vdprobe) v(trip) v(xcore.xdriver.dp) v(xcore.xdriver.pb) v(xcore.xdriver.rep) v(vdd)
op
print v(xbias.core) v(xbias.follow_gate) v(xbias.ref_gate) v(xbias.pgate) v(xbias.start) i(v.xbias.vprobe)
let dp_op = v(xcore.xdriver.dp)
let rep_op = v(xcore.xdriver.rep)
let half_supply = v(vdd)/2
echo driver_dp_v = $&dp_op
echo driver_rep_v = $&rep_op
set rep_level = $&rep_op
set trip_level = $&half_supply

* KICK TRIP SWEEP
dc vtrip 0.2 1.0 0.001
meas dc trip_v when v(trip)=$trip_level fall=1
let margin = 1000*($rep_level - trip_v)
echo kick_margin_mv = $&margin

* VOLTAGE INJECTION
alter @v.xbias.vprobe[acmag] = 1
ac dec 40 1e3 1e11
let probe_x = v(xbias.core)
let probe_y = v(xbias.follow_gate)

* CURRENT INJECTION
alter @v.xbias.vprobe[acmag] = 0
alter @i.xbias.iprobe[acmag] = 1
ac dec 40 1e3 1e11
let probe_i = i(v.xbias.vprobe)

let x_re = real(ac1.probe_x)
let x_im = imag(ac1.probe_x)
let y_re = real(ac1.probe_y)
let y_im = imag(ac1.probe_y)
let i_re = real(probe_i)
let i_im = imag(probe_i)
set wr_singlescale
set wr_vecnames
wrdata stability.txt x_re x_im y_re y_im i_re i_im

* DRIVER LOOP
alter @i.xbias.iprobe[acmag] = 0
alter vdprobe acmag = 1
ac dec 40 1e3 1e11
let driver_x = v(fbo)
let driver_y = v(fbi)
alter vdprobe acmag = 0
alter idprobe acmag = 1
ac dec 40 1e3 1e11
let driver_i = i(vdprobe)
let x_re = real(ac3.driver_x)
let x_im = imag(ac3.driver_x)
let y_re = real(ac3.driver_y)
let y_im = imag(ac3.driver_y)
let i_re = real(driver_i)
let i_im = imag(driver_i)
wrdata driver_stability.txt x_re x_im y_re y_im i_re i_im
.endc
.end

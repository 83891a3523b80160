Gazmit model blocks: response of the output network from the mixer output to RFOUT, 2 to 6 GHz, enabled, data held high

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
vd_in d_in 0 0
xinv_d d d_in vctl 0 sg13g2_inv_1
vdb_in db_in 0 {vdd}
xinv_db db db_in vctl 0 sg13g2_inv_1

* CELLS
* The VCO and divider are left out: the operating point of their latches does not converge at
* ss_cold, and the LO buffer's inputs are AC coupled, so the tank's DC only charges its caps.
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias
vtank tank 0 {tank_cm}
xrtankp tank tankp 0 rppd w=1u l=1u
xrtankn tank tankn 0 rppd w=1u l=1u
xlo tankp tankn eni enb ilo lop lon vdd 0 lo_buffer
xcore lop lon d db keyon keyoff eni enb imix idrv fb fb rfout vdd 0 core
xvco_diode ivco ivco 0 0 sg13_lv_nmos w=10u l=0.5u as=3.4p ad=3.4p ps=20.68u pd=20.68u  ; the VCO's mirror diode, so its branch keeps its level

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

* PROBE
* A differential test current at the mixer outputs, where the chips first meet the carrier.
* Everything after it shapes the chip spectrum.
iprobe_p 0 xcore.mixp dc 0 ac 0.5
iprobe_n 0 xcore.mixn dc 0 ac 0.5 180

.control
set wr_singlescale
set wr_vecnames
op
let value = v(xcore.mixp)
echo mixer_dc_v = $&value
let value = v(rfout)
echo rfout_dc_v = $&value
let value = v(keyon)
echo keyon_v = $&value
ac lin 161 2e9 6e9
let h_re = real(v(rfout))
let h_im = imag(v(rfout))
wrdata model_network.txt h_re h_im
.endc
.end

Gazmit bias: reference and block tail currents from enable, 45 ns at a 5 ps print step

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
* Kit inverters on a supply of their own give EN and KEY their real edges.
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 2n 100p 100p 1 2)
xinv_en en en_in vctl 0 sg13g2_inv_1
vkey_in key_in 0 0
xinv_key key key_in vctl 0 sg13g2_inv_1

* ENABLE AND REFERENCE
xenable en key eni enb kick rst rstb keyon keyoff vdd 0 enable
xbias eni enb ivco ilo imix idrv vdd 0 bias

* VCO TAIL
* Copies of the mirror diode and tail chain of each block, drains held at their working voltages.
vivco ivco ivco_d 0
xvco_diode ivco_d ivco_d 0 0 sg13_lv_nmos w=10u l=0.5u m=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xvco_mirror vco_pgate ivco_d 0 0 sg13_lv_nmos w=10u l=0.5u m=4 as=3.4p ad=3.4p ps=20.68u pd=20.68u
xvco_pdiode vco_pgate vco_pgate vdd vdd sg13_lv_pmos w=8u l=0.3u m=12 as=2.72p ad=2.72p ps=16.68u pd=16.68u
xvco_tail vco_tail vco_pgate vdd vdd sg13_lv_pmos w=8u l=0.3u m=60 as=2.72p ad=2.72p ps=16.68u pd=16.68u
cvco_pgate vco_pgate 0 8f
vvco_tail vco_tail 0 {vdd-0.25}

* LO BUFFER TAIL
vilo ilo ilo_d 0
xlo_shift ilo_d lo_ref 0 rppd w=0.5u l=11u
xlo_ref lo_ref lo_ref 0 0 sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xlo_tail lo_tail lo_ref 0 0 sg13_lv_nmos w=40u l=0.2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
vlo_tail lo_tail 0 0.35

* MIXER TAIL
vimix imix imix_d 0
xmix_ref imix_d imix_d 0 0 sg13_lv_nmos w=3u l=0.2u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xmix_tail mix_tail imix_d 0 0 sg13_lv_nmos w=105u l=0.2u ng=10 as=23.1p ad=19.95p ps=130.4u pd=108.8u
vmix_tail mix_tail 0 0.35

* DRIVER TAIL
vidrv idrv idrv_d 0
xdrv_ref idrv_d idrv_d 0 0 sg13_lv_nmos w=6u l=0.2u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u
xdrv_up drv_tail idrv_d 0 0 sg13_lv_nmos w=14u l=0.2u ng=2 as=4.76p ad=2.66p ps=29.36u pd=14.76u
vdrv_tail drv_tail 0 {vdd-0.5}

.control
save v(en) i(vivco) i(vvco_tail) i(vlo_tail) i(vmix_tail) i(vdrv_tail)
tran 5p 45n
let ivco_ref = i(vivco)
let tail_vco = i(vvco_tail)
let tail_lo = -i(vlo_tail)
let tail_mix = -i(vmix_tail)
let tail_drv = -i(vdrv_tail)

* TAIL CURRENTS AT 40 NS
meas tran ref_40 find ivco_ref at=40n
meas tran vco_40 find tail_vco at=40n
meas tran lo_40 find tail_lo at=40n
meas tran mix_40 find tail_mix at=40n
meas tran drv_40 find tail_drv at=40n
let value = ref_40*1e6
echo i_ref_vco_ua = $&value
let value = vco_40*1e3
echo i_tail_vco_ma = $&value
let value = lo_40*1e3
echo i_tail_lo_ma = $&value
let value = mix_40*1e3
echo i_tail_mix_ma = $&value
let value = drv_40*1e3
echo i_tail_drv_ma = $&value

set wr_singlescale
set wr_vecnames
wrdata bias.txt ivco_ref tail_vco tail_lo tail_mix tail_drv v(en)
.endc
.end

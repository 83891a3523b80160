Gazmit sleep: 20 ns on, then enable low for 4 us at a 1 ns print step
.include cells/transmitter.spice

* SUPPLY
vsup vsup 0 {vdd}
rsup vsup vdd 1

* CONTROL INPUTS
vctl vctl 0 {vdd}
ven_in en_in 0 pulse({vdd} 0 2n 100p 100p 20n 10u)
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


* KLU solves each step of the whole circuit in about two thirds of the time of the default solver.
* The trapezoidal rule and a looser reltol than the configuration's take fewer steps, and gave
* the same idle current to 5 digits at ff_hot and ss_cold.
.option klu method=trap reltol=1e-3
.control
save v(en) i(vsup)
tran 1n 4.022u
let isup = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata sleep.txt v(en) isup
.endc
.end

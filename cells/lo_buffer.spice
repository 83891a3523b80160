.subckt lo_buffer INP INN ENI ENB IBIAS LOP LON VDD VSS

* TAIL MIRROR
xmref IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 25 uA/um at 50 uA
xmtail tail IBIAS VSS VSS sg13_lv_nmos w=96u l=0.2u ng=48 as=18.84p ad=18.24p ps=118.8u pd=114.2u  ; 48 fingers of xmref, 2 mA at a Vds of 0.25 V

* INPUT COUPLING
xcinp INP gp cap_cmim w=8.2u l=8.2u  ; 100 fF, about 45 fF seen from the tank in series with the gate
xcinn INN gn cap_cmim w=8.2u l=8.2u

* GATE BIAS
* A divider at 0.79 VDD instead of a replica of IBIAS, because 50 uA would take 3 ns to
* charge the coupling caps. The tail keeps 0.15 V at ss_cold and more at the other corners.
xmdiv VDD ENB divtop VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  ; 40 ohm against the 38 kohm divider
xrtp divtop gp VSS rppd w=0.5u l=15.1u  ; 8 kohm
xrbp gp VSS VSS rppd w=0.5u l=57.4u  ; 30 kohm, 6.3 kohm and 0.7 ns at the gate
xrtn divtop gn VSS rppd w=0.5u l=15.1u
xrbn gn VSS VSS rppd w=0.5u l=57.4u

* PAIR AND LOADS
xmp LON gp tail VSS sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; 42 uA/um at 1 mA, gm/ID 8 at L 0.13 tt
xmn LOP gn tail VSS sg13_lv_nmos w=24u l=0.13u ng=2 as=8.16p ad=4.56p ps=49.36u pd=24.76u  ; as xmp
* The 0.6 V step per side puts the LO common mode 0.3 V below VDD, which the mixer LO pair needs.
xrlp VDD LOP VSS rppd w=1u l=0.88u  ; 300 ohm, 0.24 V peak per side at 4 GHz into the 96 um mixer LO pair
xrln VDD LON VSS rppd w=1u l=0.88u

* SLEEP HOLDS
xmoff IBIAS ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, holds a gate node
xmht tail ENB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  ; minimum, holds the tail in sleep

* WIRING
cw_ibias IBIAS VSS 3f
cw_tail tail VSS 4f
cw_gp gp VSS 3f
cw_gn gn VSS 3f
cw_divtop divtop VSS 2f
cw_enb ENB VSS 2f
cw_inp INP VSS 5f  ; short run to the tank
cw_inn INN VSS 5f
cw_lop LOP VSS 10f  ; 40 um of M3 to the mixer
cw_lon LON VSS 10f
.ends lo_buffer

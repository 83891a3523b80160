Varactor choice
===============

The VCO tunes with an sg13_lv_pmos (W 140 um as 28 x 5 um, L 1 um) whose source, drain and
n-well are tied to VTUNE. Its gate is AC coupled to the tank through a 2.9 pF cap_cmim and
returned to a divider between its own tank node and VSS (1.43 kohm to the tank node, 3.35 kohm
to VSS), so the gate sits at 0.70 of the tank common mode: 0.32 V at every corner (tank common
mode 0.44 to 0.47 V). The gate-to-well voltage is therefore about 0.32 V - VTUNE.

Depletion and inversion, not accumulation
-----------------------------------------

The specification names an accumulation-mode varactor. The VCO's device is not one. With the
gate below the well over most of the range it works in depletion and, once the gate is more
than about 0.3 V below the well, in inversion: the capacitance rises from its depletion
minimum to the oxide capacitance as VTUNE rises, and the VCO frequency falls. We use it this
way because:

- the kit has no lv varactor. Its only MOS varactor, sg13_hv_svaricap, is thick-oxide (6.9 nm)
  and gives a branch ratio of only 1.07 to 1.08 (1.14 to 1.17 at the working amplitude) over
  VTUNE 0.2 to 1.0 V, which cannot cover 3.8 to 4.2 GHz once the tank's fixed capacitance is
  counted (tables below);
- the same lv PMOS biased into accumulation (gate returned to VDD, above the well) tunes as
  well (branch ratio 2.0 to 2.3 at the working amplitude), but its bias is VDD - VTUNE, so its
  whole C-V curve moves with the supply: from 1.08 to 1.32 V its capacitance at VTUNE 0.2 V
  goes from 1033 to 1624 fF (bare, ss_cold and ff_hot). That is the supply dependence that DR3
  removed by referring the varactor bias to VSS. It would also need an EN-gated switch to VDD
  for its gate return;
- in depletion and inversion the lv device's gate bias comes from the tank common mode, which
  is zero in sleep and draws no current then. DR3 warned against a bias that follows the tank
  common mode, because with an NMOS tail that common mode was VDD - Vsg,p (0.48 to 0.85 V).
  With the PMOS tail at the top the common mode is the NMOS pair's Vgs alone, and the tuning
  bench measures 0.44 to 0.47 V over the four corners, VDD 1.08 to 1.32 V included, so the
  gate bias holds at 0.30 to 0.33 V. Over the seven crossings the common mode spans 0.39 to
  0.48 V and the gate bias 0.26 to 0.33 V; the lowest are ff at 1.08 V with worst-case
  passives, where the VCO current is lowest.

Where the gate bias meets accumulation
--------------------------------------

The sweep over gate-to-well voltage (bare device, well at 0.6 V) has its depletion minimum at
-0.2 V (ss_cold) to 0 V (ff_hot); above it the channel starts to accumulate and the
capacitance rises again, by 3 to 7 % at +0.1 V, 22 to 26 % at +0.4 V and 3.2 times at +1.0 V
(strong accumulation).

With the gate at 0.32 V the DC point crosses the depletion minimum at VTUNE 0.32 V (ff_hot),
0.42 V (tt, ss_hot) and 0.52 V (ss_cold).
Below that the DC point lies on the accumulation side of the minimum: at VTUNE 0.2 V the gate
is 0.12 V above the well, where the bare capacitance is 4 to 8 % above its minimum (457 against
430 fF at tt), and the top of the 0.3 V swing reaches +0.42 V, 22 to 26 % above the minimum.
So over VTUNE 0.2 to about 0.45 V the device touches the foot of accumulation, but it never
reaches strong accumulation (that needs the gate 0.8 to 1 V above the well). Because that
foot is shallow, the capacitance at the working amplitude still falls monotonically from
VTUNE 1.0 to 0.2 V at every corner (column "lv VCO at 0.4 V"), and the tuning curve stays
monotonic. From VTUNE 0.5 V up the device is in depletion and inversion, as in the VCO's
working range around 4.00 GHz (VTUNE 0.55 to 0.75 V).

Bare device over gate-to-well voltage, capacitance in fF (well at 0.6 V):

================= ==== ====== ======= ======
Vgate - Vwell (V) tt   ss_hot ss_cold ff_hot
================= ==== ====== ======= ======
-1.0              1745 1678   1712    1777  
-0.8              1724 1648   1687    1761  
-0.6              1648 1553   1583    1704  
-0.4              1262 1144   811     1497  
-0.3              659  644    422     1174  
-0.2              435  443    412     648   
-0.1              430  431    420     463   
+0.0              440  442    429     456   
+0.1              453  457    441     470   
+0.2              471  477    456     490   
+0.3              494  505    477     517   
+0.4              525  542    504     555   
+0.6              638  682    596     699   
+0.8              937  1004   847     1043  
+1.0              1380 1372   1314    1450  
================= ==== ====== ======= ======


Candidates
----------

The testbench (varactor) biases each candidate as a VCO would use it, well side on VTUNE and
gate side AC coupled to a tank node at 0.46 V:

- lv VCO: sg13_lv_pmos, W 140 um, L 1 um, source, drain and well tied, gate returned to 0.70
  of the tank common mode by the VCO's divider (depletion and inversion);
- lv acc: the same device with its gate returned to VDD through 1.2 kohm (accumulation);
- hv: sg13_hv_svaricap, W 9.74 um, L 0.8 um, Nx 10, both gates tied and returned to VSS
  (thick oxide, 6.9 nm).

It reads each device at 4 GHz three ways:

- bare, driven at the gate by a small signal at the gate's DC bias;
- branch, seen from the tank node through the coupling capacitor and the gate's DC return;
- at amplitude, the quasi-static fundamental capacitance for a 0.3 V peak swing on the gate
  (about 0.4 V peak on the tank), in series with the coupling capacitor.

The lv PMOS uses L = 1 um because overlap and fringe capacitance set its floor. At L = 0.13 um
the bare ratio is only 1.5, at 0.3 um it is 2.5 and at 1 um it is 4. PSP has no distributed
channel resistance in this use, so the simulated varactor Q (above 1000) is optimistic. The
coil Q of 10 dominates the tank loss either way.

C-V tables
----------

Capacitances in fF from ``signoff sim signoff/gazmit.toml varactor --corner NAME`` at each of
the four corners, on this design (gate divider 1.43 and 3.35 kohm). The branch columns include
the divider's or the return resistor's loading, so the lv VCO branch ratio is lower than the
bare one.

tt (1.2 V, 27 C)
~~~~~~~~~~~~~~~~

Gate bias of the VCO's device: 0.322 V.

========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
VTUNE (V) lv VCO bare lv VCO branch lv VCO at 0.4 V lv acc bare lv acc branch lv acc at 0.4 V hv bare hv branch hv at 0.4 V
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
0.2       457         395           399             1380        936           917             127     142       122        
0.4       432         377           414             937         709           732             137     148       130        
0.6       559         469           636             638         523           557             143     152       136        
0.8       1501        991           902             525         445           457             147     153       140        
1.0       1690        1070          1052            471         405           410             149     154       141        
Cmax/Cmin 3.91        2.84          2.64            2.93        2.31          2.24            1.17    1.08      1.16       
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========

ss_hot (1.08 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~

Gate bias of the VCO's device: 0.323 V.

========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
VTUNE (V) lv VCO bare lv VCO branch lv VCO at 0.4 V lv acc bare lv acc branch lv acc at 0.4 V hv bare hv branch hv at 0.4 V
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
0.2       461         404           403             1165        854           823             129     142       124        
0.4       433         382           413             785         631           649             138     148       131        
0.6       560         478           610             584         494           509             144     151       136        
0.8       1385        967           862             499         432           434             147     153       140        
1.0       1604        1069          1014            454         398           398             149     153       142        
Cmax/Cmin 3.70        2.80          2.52            2.57        2.15          2.07            1.15    1.07      1.14       
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========

ss_cold (1.08 V, -20 C)
~~~~~~~~~~~~~~~~~~~~~~~

Gate bias of the VCO's device: 0.322 V.

========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
VTUNE (V) lv VCO bare lv VCO branch lv VCO at 0.4 V lv acc bare lv acc branch lv acc at 0.4 V hv bare hv branch hv at 0.4 V
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
0.2       444         390           389             1033        781           771             128     141       123        
0.4       421         373           374             664         550           583             138     148       131        
0.6       414         367           529             533         457           465             144     151       137        
0.8       1315        932           810             472         412           412             147     153       140        
1.0       1643        1086          1016            438         386           384             149     153       142        
Cmax/Cmin 3.97        2.96          2.71            2.36        2.03          2.01            1.16    1.08      1.15       
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========

ff_hot (1.32 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~

Gate bias of the VCO's device: 0.322 V.

========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
VTUNE (V) lv VCO bare lv VCO branch lv VCO at 0.4 V lv acc bare lv acc branch lv acc at 0.4 V hv bare hv branch hv at 0.4 V
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========
0.2       473         402           416             1624        1003          1028            126     144       121        
0.4       456         389           507             1303        870           886             136     149       129        
0.6       1063        757           763             877         658           702             143     153       135        
0.8       1614        999           989             625         505           543             147     154       139        
1.0       1734        1044          1077            524         437           454             149     154       141        
Cmax/Cmin 3.80        2.68          2.59            3.10        2.30          2.26            1.18    1.07      1.17       
========= =========== ============= =============== =========== ============= =============== ======= ========= ===========

Choice
------

We use the lv PMOS in depletion and inversion. Its ratio at the working amplitude is 2.5 to
2.7 over the corners, against 1.14 to 1.16 for the svaricap. The accumulation-biased lv device
reaches 2.0 to 2.3 but moves with the supply.

With the gates returned to VSS (the first design) the knee of the C-V curve sat at VTUNE 0.3
to 0.45 V, 4.00 GHz fell near VTUNE 0.3 V (tt) and 0.25 V (ff_hot) on a slope of 3.6 GHz/V,
and f(1.0 V) stayed above 3.6 GHz only by little (DR14, DR22). The gate bias of 0.32 V moves
the knee up by the same 0.32 V, and the coil went from 2.42 to 2.7 nH, so that 4.00 GHz falls
at VTUNE 0.56 (ff_hot) to 0.75 V (ss_cold) over the corners, and about 0.47 to 0.78 V over the
crossings. The tuning bench's figures are in the VCO report and
doc/failures.rst.

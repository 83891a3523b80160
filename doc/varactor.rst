Varactor choice
===============

The VCO tunes with an sg13_lv_pmos whose source, drain and n-well are tied to VTUNE, with the
gate AC coupled to the tank through a 2.9 pF cap_cmim and returned to VSS through 1.2 kohm of
rppd. The gate-to-well bias is then -VTUNE whatever the supply or the tank common mode. Over
VTUNE 0.2 to 1.0 V the device moves from depletion into strong inversion, so the capacitance
rises with VTUNE and the VCO frequency falls.

Candidates
----------

Both candidates were biased exactly as the VCO uses them, gate side returned to VSS and well
side on VTUNE:

- sg13_lv_pmos, W 140 um (28 x 5 um), L 1 um, source, drain and well tied. The kit has no lv
  varactor, and this is the accumulation-mode lv device the specification names.
- sg13_hv_svaricap, W 9.74 um, L 0.8 um, Nx 10, both gates tied (thick oxide, 6.9 nm).

The testbench (varactor) reads each device at 4 GHz three ways:

- bare, driven at the gate by a small signal;
- branch, seen from the tank node through the coupling capacitor and the rppd return;
- at amplitude, the quasi-static fundamental capacitance for a 0.3 V peak swing on the gate
  (about 0.4 V peak on the tank), in series with the coupling capacitor.

The lv PMOS uses L = 1 um because overlap and fringe capacitance set its floor. At L = 0.13 um
the bare ratio is only 1.5, at 0.3 um it is 2.5 and at 1 um it is 4. PSP has no distributed
channel resistance in this use, so the simulated varactor Q (above 1000) is optimistic. The
coil Q of 10 dominates the tank loss either way.

C-V tables
----------

Capacitances in fF from ``signoff sim signoff/gazmit.toml varactor``, all four corners.

tt (1.2 V, 27 C)
~~~~~~~~~~~~~~~~

========= ======= ========= =========== ======= ========= ===========
VTUNE (V) lv bare lv branch lv at 0.4 V hv bare hv branch hv at 0.4 V
========= ======= ========= =========== ======= ========= ===========
0.2       435     379       532         127     142       122
0.4       1262    881       806         137     148       130
0.6       1648    1052      1015        143     152       136
0.8       1724    1083      1076        147     153       140
1.0       1745    1091      1089        149     154       141
Cmax/Cmin 4.01    2.88      2.05        1.17    1.08      1.16
========= ======= ========= =========== ======= ========= ===========

ss_hot (1.08 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~

========= ======= ========= =========== ======= ========= ===========
VTUNE (V) lv bare lv branch lv at 0.4 V hv bare hv branch hv at 0.4 V
========= ======= ========= =========== ======= ========= ===========
0.2       443     389       516         129     142       124
0.4       1144    843       770         138     148       131
0.6       1553    1046      974         144     151       136
0.8       1648    1088      1045        147     153       140
1.0       1678    1101      1062        149     153       142
Cmax/Cmin 3.79    2.83      2.06        1.15    1.07      1.14
========= ======= ========= =========== ======= ========= ===========

ss_cold (1.08 V, -20 C)
~~~~~~~~~~~~~~~~~~~~~~~

========= ======= ========= =========== ======= ========= ===========
VTUNE (V) lv bare lv branch lv at 0.4 V hv bare hv branch hv at 0.4 V
========= ======= ========= =========== ======= ========= ===========
0.2       412     365       438         128     141       123
0.4       811     647       702         138     148       131
0.6       1583    1059      953         144     151       137
0.8       1687    1105      1059        147     153       140
1.0       1712    1115      1075        149     153       142
Cmax/Cmin 4.16    3.05      2.45        1.16    1.08      1.15
========= ======= ========= =========== ======= ========= ===========

ff_hot (1.32 V, 85 C)
~~~~~~~~~~~~~~~~~~~~~

========= ======= ========= =========== ======= ========= ===========
VTUNE (V) lv bare lv branch lv at 0.4 V hv bare hv branch hv at 0.4 V
========= ======= ========= =========== ======= ========= ===========
0.2       648     520       657         126     144       121
0.4       1497    953       913         136     149       129
0.6       1704    1033      1057        143     153       135
0.8       1761    1053      1093        147     154       139
1.0       1777    1059      1102        149     154       141
Cmax/Cmin 2.74    2.04      1.68        1.18    1.07      1.17
========= ======= ========= =========== ======= ========= ===========

Choice
------

We use the lv PMOS. Its branch ratio at the working amplitude is 1.7 to 2.5 over the corners,
against 1.15 for the svaricap, which hardly tunes once the thick oxide is counted. No sizing of
the svaricap can reach a tank ratio of 1.6.

With about 0.4 pF of fixed capacitance per tank node (transistors, coil winding, wiring, LO
buffer and divider inputs) the tuning testbench measures these tank ratios at the working
amplitude, taken as the square of the frequency ratio. It was run with ideal enable timing
(kick 3.5 ns after EN) while the enable cell was still empty.

========= =================== =========
Corner    Frequency (GHz)     C ratio
========= =================== =========
tt        3.66 to 4.55        1.55
ss_hot    3.66 to 4.63        1.60
ss_cold   3.66 to 4.76        1.70
ff_hot    3.67 to 4.34        1.40
========= =================== =========

The ratio falls short of 1.6 at tt and ff_hot, but the range still covers 3.75 to 4.25 GHz
at every corner, because both ends sit on flat parts of the C-V curve and move little with
process. The ff_hot corner is the tightest. Its lower threshold puts VTUNE = 0.2 V close to
the inversion edge, so the swing already reaches into inversion and the top of the range is
lowest there.

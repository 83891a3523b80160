Design failures
===============

Each entry is a failure met while building the circuits, with the figure that showed it, its
cause and the fix. Runs named "scratch" used a plain ngspice deck with the block and its real
neighbours before the whole transmitter existed.

VCO and varactor
----------------

DC-coupled complementary stack at 1.08 V
   With both cross-coupled pairs DC coupled over an NMOS tail, the tail kept under 2 mV of Vds
   at ss_cold and carried 0.03 to 0.10 mA instead of 2 mA, so the start-up margin was 0.27 to
   0.63 (0.82 to 1.07 at ss_hot). The NMOS Vgs and the PMOS Vsg together took the whole supply.
   We moved the tail to a PMOS at the top and AC coupled the PMOS gates to VSS through rppd.
   The margin is now 2.4 to 3.0 over the corners (scratch tuning runs).

Frequency drift from the varactor gate return
   A 2.5 kohm return with 4.7 pF of coupling gave a 14 ns time constant, and the frequency
   drifted from 3.88 to 3.44 GHz between 8 and 44 ns after EN as the varactor gates followed
   the tank common-mode step. We went to 2.9 pF, 1.2 kohm and L = 1 um varactors (about 5 ns,
   settled by 25 ns).

Hold switches on the varactor gates
   NMOS holds on the varactor gates stretched the tank common-mode rise to about 4 ns because
   the tail had to charge the coupling capacitors, and an off NMOS on a node that swings below
   VSS conducts. We dropped them.

Top of the tuning range at ff_hot
   At VTUNE 0.2 V the swing reaches the varactor's inversion edge at the low ff threshold, so
   the top edge was only 4.27 GHz (20 MHz of margin). We re-centred the coil from 2.5 to 2.42 nH,
   which gives 4.34 GHz.

Kick before the tail was up at ss_cold
   At ss_cold the tank common mode reaches its working level only 4.5 ns after EN, so a kick
   at 3 ns had decayed and the start took 11.75 ns. We doubled the VCO's mirror current into
   its PMOS diode (200 to 400 uA) to bring the start to 9.75 ns.

svaricap transient at 85 C
   The thick-oxide varactor stopped with "timestep too small" in its well diode at 85 C. The
   varactor testbench computes the large-signal capacitance from .ac runs instead.

Varactor gates at VSS
   With the varactor gates returned to VSS the steep part of the tuning curve sat at the PMOS
   inversion knee near VTUNE 0.3 to 0.45 V, so 4.00 GHz fell near 0.3 V (tt) and 0.25 V
   (ff_hot) and every burst and carrier figure had been taken at 3.69 to 3.78 GHz with VTUNE at
   0.6 V. The gates now return to a divider from their own tank node (1.43 and 3.35 kohm), at
   0.70 of the tank common mode, and the coil went from 2.42 to 2.7 nH. 4.00 GHz now sits at
   about 0.56 to 0.75 V over the corners (tuning bench, every corner).

Gate divider against the coupling share
   With the divider at 0.74 of the common mode the carrier settled within 0.5 % only 15.6 ns
   after EN at VTUNE 0.8 V, and with 0.60 it took 11.4 ns at 0.4 V. The enable step reaches the
   gates through the coupling caps too, at a share that moves with VTUNE, and the difference
   decays with 1 kohm times the gate capacitance. At 0.70 the two agree near 4.00 GHz, which
   gives 7.5 to 11.6 ns at the corners (scratch tuning runs at the 4.00 GHz point).

Lower gate return resistance
   600 ohm in place of 1 kohm on the gates cost 6 % of amplitude at VTUNE 1.0 V (0.694 against
   0.737 V at tt) and settled no faster. We kept 1 kohm.

Staggered varactor sections
   Two half-banks at 0.62 and 0.77 of the common mode settled in 11.2 to 11.8 ns against 11.2
   to 11.7 ns for a single bias at 0.70, so one bias stayed.

VTUNE kicked at enable (open)
   The gate step couples through the varactors into the 1 kohm VTUNE source, which reads
   1.06 V for a 0.8 V setting at tt and decays with about 4 ns. It is about half of the
   remaining frequency error away from the 4.00 GHz point. A VTUNE capacitor on chip only made
   the recovery slower.

VCO amplitude at ff with worst-case passives (open)
   At VTUNE 1.0 V the differential peak is 0.489 V at ff, 1.08 V, 85 C and 0.454 V at ff,
   1.32 V, 85 C, both with worst-case passives, against the 0.6 V floor of the tuning bench
   (make crossings). The VCO draws 1.69 and 1.55 mA there, 31 and 36 % under tt. The reference
   at worst-case rppd is the cause (see the bias reference below). Listed in signoff/pending.

Varactor bench without the supply
   signoff refused the varactor bench, whose deck never used {vdd}. The accumulation-biased
   candidate now returns its gate to {vdd}.

Bias reference
--------------

Vgs/R core in triode at 1.08 V
   The core node sat at 1.065 V, which put the PMOS mirror in triode, so the reference gave 15
   to 16 uA at both slow corners against 23 uA at tt. We widened the PMOS and added a 40 um
   follower.

Slow start-up
   A weak pull-up on the start node overshot to 375 uA and took 29 to 33 ns to settle within
   1 %. The start node now rests at VDD with an ENI-gated pull-down and a core lift, which gives
   6 to 11.5 ns.

Start-up that latched
   2 um start-up devices held the reference at 414 uA at ss_cold. We went back to 1 um.

Loop gain under 0 dB at ss_cold
   The stability bench found that the first cell's loop gain never reached 0 dB at ss_cold
   (-25.5 to -5.3 dB), because core sat at 0.954 V against 1.066 V of supply and put the PMOS
   mirror in triode. The mirror into the reference is now half the width of the diode, so the
   reference NMOS runs at 3 uA/um and core sits at 0.864 V. The margin is 86 to 118 degrees.

Loop gain at ss, 1.08 V, -20 C with best-case passives
   At this crossing the stability bench found a loop gain of -27.6 to -9.2 dB, never 0 dB,
   so it gave no phase margin (make crossings). The operating point of the stability bench
   showed the cause: core sat at 0.953 V against about 1.06 V of supply (ref_gate 0.393 V plus
   0.56 V of follower Vgs), so xpcore was in triode with 0.11 V of Vsd. An 80 and a 120 um
   follower left core at 0.941 to 0.945 V and gave no crossing (-28.3 to -7.5 dB, scratch
   stability decks), because the follower is near weak inversion and width buys only about
   18 mV an octave. The Delta-Vgs/R reference below runs ref_gate lower and core at 0.72 V at
   ss_cold, with 0.32 to 0.35 V of Vsd on xpcore and 21.5 dB of DC loop gain.

Block currents over the corners
   With the real blocks as loads the first cell gave -21 % at ss and +16 % at ff_hot, because
   the reference fell 8 % at ss and the blocks' mirrors follow VDD. A weak PMOS (0.3/1 um)
   switched by ENB now injects about 8 uA into the reference resistor. Its current rises with
   VDD and at ff, so the reference rises at low supply. A 0.6 um injector made the reference
   fall 37 % at ff_hot, and a 96/1 um follower slowed the start to 27.2 ns at ss_cold.

Block currents at 1.08 V
   With the reference holding at the slow corners, the blocks still lost current to headroom
   there (bias bench, ss_hot: VCO -16.4 %, LO buffer -13.0 %, core -15.6 %). A low-supply
   boost now adds to every output branch a share that flows only at 1.08 V. It is the
   difference between a copy of the reference current and a PMOS whose gate drive is VDD less
   the reference gate, so it is nearly off at 1.2 V and above. A 2 um sense PMOS still covered
   the sink at 1.08 V and added 3 uA to the VCO branch, and a 1 um one gives about 5 uA in the
   diode. The boost into ILO is kept small, because more lowered the LO common mode and took
   current from the mixer (4.31 to 4.16 mA at ss_hot). The mixer tail, in triode at 1.08 V,
   took 4.2 to 4.4 mA for 0 to +60 % on IMIX, so the core current is held through IDRV. The
   blocks are now within 9 % of tt at ss_hot, ss_cold and ff_hot, and the driver at or above
   its tt current. The boost settles after the reference, so bias_start rose from 8.8 to
   15.4 ns at ss_hot.

Reference at ff with worst-case passives
   At ff, 1.32 V, 85 C with worst-case passives the Vgs/R reference fell to 48.6 uA, with the
   VCO at -36 % and the core at -34 % of tt, and bias_start read 42.9 ns as a lower bound. At
   ff, 1.08 V, 85 C it fell to 62.6 uA (core -31 %) and at ff, 1.08 V, -20 C to 77.0 uA (core
   -23 %), all with worst-case passives, and band power missed at both 85 C crossings (-12.2
   and -12.9 dBm). At ff and hot ref_gate sat at only 0.23 to 0.27 V, and the two trims,
   xinject and the boost's sense, are currents that do not scale with R and are subtracted, so
   an 18 % drop of Vgs/R became 35 to 40 % at the output. The sign-off corners passed only
   because ff comes with best-case and ss with worst-case passives.

   Every resistor of the kit moves the same way between its corners (rppd about 10 %, rsil
   14 %, rhigh 25 %). In DC operating points of the bias bench's netlist, an rhigh injection
   cancelled most of the resistor spread but left ff_hot at -44 %, because rhigh's
   -2300 ppm/K raises it hot. A share in rhigh of the main resistor gave ff_hot -3 % but ff,
   1.08 V, 85 C worst-case passives -34 % and ss, 85 C best-case passives +30 %. A PMOS in
   series with rhigh left ff_hot_wcs at -43 to -45 %.

   With ideal currents in place of the bias cell (scratch copies of the bias bench), the VCO's
   supply current moves 0.82 mA per unit of design current at ss_hot against 2.2 mA at ff_hot,
   because its tail is in triode at 1.08 V. To hold every block within 15 % of tt the reference
   must give about 1.11 times its tt value at ss_cold and at most 1.00 at ff_hot, and the bias
   bench's floor asks 0.75 at ff_hot_wcs.

Delta-Vgs/R reference
   The reference is now a Delta-Vgs/R core (xref against eleven equal fingers over an rppd)
   with a Vgs(xref)/R share through the follower, so every term scales as 1/R and the sum is
   about flat over temperature, and a low-supply boost whose sense current flows in rhigh, so
   the boost also grows at worst-case passives. Three cells led to it.

   - With a 1 by 11.5 um rppd and a sense in rppd the reference was 104.7 uA at tt, 107.8 at
     ss_cold, 97.7 at ff_hot and 71.3 at ff_hot_wcs (bias bench). The VCO was -18.4 % at
     ss_cold and -15.0 % at ff_hot_wcs, and the LO buffer -22.7 % at ff_hot_wcs. A 4 um xsense
     latched at 420 uA at ss_cold, and 12 um does not.
   - About 25 kohm of rhigh in the sense brought the ff_hot to ff_hot_wcs ratio from 1.37 to
     1.10, but the bias bench's transient operating point failed at tt and at ff_low_cold_wcs,
     because the sense chain was left undefined in sleep. Every node of the sense branch is
     now held at VDD while ENI is low.
   - With the boost still too weak at ss the first cell with a defined sleep failed the bias
     bench at ss_cold (still moving by 2.3 % over the last 10 ns) and started in 19.2 ns at
     tt. After the start-up overshoot (393 uA on the VCO branch at 4 ns against 171 uA final)
     ref_gate, about 0.6 pF of pair gates, discharges only through xload. Every core current
     was doubled, which gives 21 ns at ss_cold.

   The kept cell gives the blocks within 15 % of tt at the four corners and the seven
   crossings, and 69 to 89 degrees of phase margin with one crossing everywhere. It starts in
   17.5 to 25.3 ns, slower than the Vgs/R cell (up to 15.3 ns) and over the 12 ns target, and
   the 110 um wide side leaks in sleep, so power_down at ff_hot rose by about 3 uA.

Boost left on at 1.2 V at ss and cold (open)
   At ss, 1.2 V, -20 C with best-case passives the LO buffer runs at +16.8 % and the core at
   +17.2 % of tt (a transient of the bias bench's deck at that point, which no corner or
   crossing runs). The reference is 22 % high with best-case rppd there, and the boost still
   carries 6.8 uA in its diode against 2.8 uA at tt, while at 1.2 V the blocks' mirrors no
   longer lose the headroom that the boost makes up. Listed in signoff/pending.

Single-threshold boost sense (attempt 1 of 3 on the case above)
   We took the NMOS diode out of the sense branch, so the supply at which the boost turns off
   moved by one Vsg over process and temperature instead of two. The sense resistor became
   rhigh 0.5 by 10.5 um (about 34 kohm, 20 uA at tt), and the outputs were reweighted
   (xboostvco 15 fingers of 1 um, xboostlo 6, xboostdrv 52, xoutvco fingers of 4.6 um). At ss,
   1.2 V, -20 C with best-case passives the boost was off and the VCO, LO buffer and core drew
   -7.0, -3.7 and -5.8 % of tt. The VCO fell to -16.1 % at ss_cold_bcs and -13.5 % at ss_cold,
   because its stack loses headroom against a PMOS and an NMOS threshold and the new sense no
   longer saw the second one (boost diode 1.2 uA at ss_cold_bcs against 12.3 uA). bias_start
   rose to 31.0 ns at ff_low_hot_wcs. The phase margin was 67.4 to 75.5 degrees and power_down
   7.74 uA at ff_hot.

Two boost sense branches (attempt 2 of 3)
   The VCO boost kept a two-threshold sense on four of the nine split fingers (xsplitvco, rhigh
   0.5 by 13.35 um), and the LO buffer, mixer and driver took a single-threshold sense on the
   other five (rhigh 0.5 by 18.9 um, xboostlo 12 fingers, xboostmix 2 of 1.75 um, xboostdrv
   100). The bias bench failed at tt, ss_hot, ss_cold, ff_low_hot_wcs, ff_low_cold_wcs and
   ss_hot_bcs, with the currents still moving by 1.1 to 2.6 % over the last 10 ns. The
   comparison diode carried 0.78 uA at tt into about 115 um of boost gates, so the driver
   branch rose from 168 to 193 uA between 15 and 45 ns at tt. xsplit has its drain on that
   node, so the reference moved with it. The currents at 36 to 44 ns were within 14.6 % of
   tt, the phase margin 66.2 to 73.0 degrees and power_down 7.78 uA at ff_hot.

Two boost sense branches with a current gain (attempt 3 of 3)
   As attempt 2, with the block boost gates driven from a diode at about 12 times the
   comparison current (xlowgain, 8 fingers, into an NMOS mirror, xboostdiode 8 fingers,
   xboostlo 5, xboostdrv 42). Every block held within 12.4 % of tt at the four corners, the
   seven crossings and ss, 1.2 V, -20 C with best-case passives, where the VCO, LO buffer and
   core drew +6.0, -0.9 and -4.1 %. bias_start was 17.6 to 21.5 ns at the four corners, the
   phase margin 71.2 to 78.9 degrees and power_down 7.81 uA at ff_hot. At ff_low_hot_bcs the
   comparison diode carries about 0.1 uA (DC operating point), and the driver branch still rose
   from 158 to 165 uA between 30 and 45 ns, so the bias bench gave no figure there and the
   attempt did not meet the budget. The cell is unchanged from the one before the attempts, and
   the case stays in signoff/pending.

   Each attempt ran in the bias bench at the four corners, the seven crossings and ss, 1.2 V,
   -20 C with best-case passives (records/bias_mismatch.toml), in the stability bench at the
   four corners and ss_cold_bcs, and in the sleep bench at ff_hot, on the circuits of 89a41b3
   with the attempt's bias cell. The percentages are block supply currents against the same
   cell's tt.

Bias bench under mismatch (open)
   The bias bench had not run with mismatch before. Eight fixed-seed samples of the cell
   (records/bias_mismatch.toml on 89a41b3) spread the blocks far more than the estimate of case
   R4 of the design review, which took the reference's operating points alone. The samples also
   draw the mismatch of the blocks' own mirrors. Each figure is a block supply current against
   the nominal tt run, first at the nominal point and then over the eight samples.

   ================  =====================  =====================  =====================
   Point             VCO (%)                LO buffer (%)          Core (%)
   ================  =====================  =====================  =====================
   tt                0 (-5.0 to +9.0)       0 (-11.8 to +16.0)     0 (-8.5 to +10.8)
   ff_low_hot_wcs    -11.4 (-16.3 to -1.2)  -14.2 (-24.0 to +0.9)  -13.8 (-21.5 to -4.1)
   ss_1v2_cold_bcs   +10.1 (+7.3 to +15.1)  +16.8 (+4.3 to +29.8)  +17.2 (+8.8 to +27.8)
   ================  =====================  =====================  =====================

   The sample sigma of the LO buffer is 9.0 points at tt and 8.0 at ff_low_hot_wcs, and the
   reference into the VCO ranges from 96.1 to 123.1 uA at tt. At tt one sample of eight puts
   the LO buffer outside 15 %, and at ff, 1.08 V, 85 C with worst-case passives four samples
   put at least one block outside it. No fix was tried.

Single-finger PMOS at L 0.5 um
   A one-finger sg13_lv_pmos at L 0.5 um gave 12.3 uA at 10 um, 18.3 uA at 17.2 um and 7.6 uA
   at 25 um (tt, Vsg 0.47 V, Vsd 0.665 V), so a wide one-finger xlowsense did not follow its
   ratio to xsensetop. Both are now built of matched 1 um fingers, and no finger in the cell
   is wider than 10 um.

Vds-matched LO mirror
   A replica that matched the LO tail's Vds gave 2.69 mA at tt and 3.07 mA at ss_cold, because
   the tail sits higher under LO drive than the replica assumed. We went back to the plain
   mirror.

Start time of a rippling reference
   The blocks' mirror gates put up to 16 % of carrier ripple on the reference branches at tt,
   so a start time read at 0.1 ns steps said 36.8 ns. Each current is now read as its mean
   over 1 ns. With the 96 um LO pair the LO branch carried a 30 % ripple at twice the
   untrimmed carrier (8.65 GHz at ss_cold), 8.65 cycles in 1 ns, and the 1 ns mean left 2.4 %
   peak to peak of it, so the bias bench's post script failed at ss_cold in a clean-clone run
   (the last window outside the 1 % band). Each current is now read through two 1 ns means in a
   row, which leaves 0.1 % of that ripple.

Sizing tables
-------------

Gate capacitance read from the operating point
   The first tables took Cgg from the PSP operating-point value of the kit's subcircuit, which
   reads 0.39 fF/um at L = 0.13 um against 1.62 fF/um from the gate current of an .ac run at
   Vgs = Vds = 0.6 V (tt). The first core, sized from it, gave 76 mV at RFOUT (-12.4 dBm of
   carrier) at tt. The tables now take Cgg from an .ac run at 1 GHz at every bias point.

Mixer, key switch, driver and LO buffer
---------------------------------------

Current split of the plan
   With a 3.5 mA mixer tail and a 9.5 mA driver pair, RFOUT was 0.12 V at tt and 0.09 V at
   ss_hot (about -12 dBm of band power at ss_hot). Only one side of the common-source pair
   drives RFOUT, so we let only that side carry current (6.7 mA at tt) and kept the other as a
   gate-load dummy with drain and source on VSS. The current saved went to the mixer tail
   (5.4 mA) and the LO buffer (2 mA).

LO common mode too low at ss_cold
   At VDD - 0.33 V the mixer tail kept only 0.06 V at ss_cold and 66 % of its current, and
   RFOUT was 70 mV. The LO common mode is now VDD - 0.2 to 0.3 V, the LO pair works as a triode
   switch, and the LO pair and quad are 64 um wide.

Off LO device conducting at ff_hot
   With the LO low at 0.90 V against a tail at 0.37 V the off LO device still conducted and
   RFOUT fell to 0.10 V. The LO buffer now swings 2 mA in 300 ohm, which gives 0.16 to 0.18 V.

Driver gates charged from the reference alone
   With 200 uA charging the coupling capacitors the driver gate was at 0.587 V at 10 ns
   against 0.66 V final. IDRV is scaled by 1.5 in the driver, and source followers lift the
   gates until the replica passes a sense device. The first sense was a weak inverter and took
   3 ns to turn the followers on, so an inverter pair now follows it.

LO buffer bias from ILO
   Through 5.7 kohm from ILO the LO common mode was 0.23 V at 8 ns against 0.30 V final. The
   LO buffer gates are now biased from an rppd divider at 0.79 VDD (0.7 ns).

Mirror finger mismatch
   A 4.2 um replica against 10 um fingers gave 5.76 mA in the driver instead of 4.75 mA, and
   the LO tail gave 1.72 mA instead of 1.5 mA. Every mirror now uses equal finger widths.
   Tails at L = 0.2 um gave 13 to 15 % less than their finger ratio at 0.23 to 0.25 V of Vds,
   so their finger counts are set from the simulated current. The mixer tail at L 0.13 gives
   5.30 mA from 97 uA at tt, about 20 % under its ratio of 68.

Switch common mode from a divider
   With the switch nodes held at 0.18 V by an rppd divider they settled with a 7 ns time
   constant after the key turned on. The switch nodes now return to VSS, and KEYOFF clamps
   hold them there while the key is off and until the release.

Current reuse in a capacitance-limited network
   The current-reuse driver gave only 0.6 dB more carrier at tt and 0.8 dB at ss_hot than the
   single-sided driver (scratch runs of the core alone, ideal references). The mixer output
   already loses 5 dB across the key switch into the driver gates, and the PMOS gates add about
   0.25 pF a phase to that node. Wider series switches, larger coupling caps and a larger
   mixer load each moved the carrier by 0.2 dB or less.

Driver replica mirror at 1.08 V
   With ideal references the driver lost 14 % of its current at ss_hot, because the PMOS mirror
   into the NMOS replica had only 0.38 V of Vsd. Doubling it to 60 um gave back 0.2 mA. The
   rest comes from that mirror's Vsd against its diode and from the replica's drain at 0.71 V
   against 0.54 V at dp. The low-supply boost on IDRV now makes up for it (7.24 mA at ss_hot
   and 7.28 mA at ss_cold against 7.19 mA at tt, scratch copies of the bias bench).

Mixer tail in triode at ss_hot (open)
   The mixer tail kept 0.13 V of Vds at ss_hot (0.25 V at tt), so it gave 17 % less current
   than at tt whatever the reference (4.25 against 5.15 mA). A tail twice as wide gave 0.1 mA
   more, and 60 % more on IMIX gave 0.2 mA, because at 1.08 V the LO pair's on resistance sets
   the current, not the mirror. A same-ratio tail two and four times as wide lowered the current
   at every Vds (DIBL at L 0.2). The LO pair is now 96 um (two units of three fingers) and the
   tail is 68 fingers at L 0.13, which gives 4.66 mA at ss_hot (-12.1 %) and 4.64 mA at ss_cold
   (-12.4 %) against 5.30 mA at tt, with 0.14 and 0.11 V of Vds (scratch copies of the bias
   bench on the extracted core, with the Vgs/R reference). With the Delta-Vgs/R reference the
   same copies give 5.05 mA at tt, 4.35 mA at ss_hot (-13.9 %), 4.16 mA at ss_cold (-17.7 %)
   and 6.01 mA at ff_hot (+19.0 %), where the L 0.13 tail gains with its 0.42 V of Vds. IMIX
   is 92 to 96 uA at all four corners, so the spread comes from the tail's Vds. The core as a
   whole holds within 11 %. Listed in signoff/pending.

Wider LO pair and a lifted LO level
   A 128 um LO pair reached -11.4 % at ss_hot, but the LO swing there fell from 0.27 to 0.19 V
   peak, because the pair adds about 100 fF a side to the LO buffer's 300 ohm loads. PMOS
   sources of 0.2 to 0.6 mA into each LO output lifted the LO level and gave -7 to -10 % at
   ss_hot, but the mixer output fell 1.3 to 3.2 dB at ff_hot, because the LO low rose to 0.41
   to 0.43 V against the tail and the off device conducted. A 128 um quad gave -14.7 % for twice
   the load on the LFSR's D and DB drivers. None was kept.

Driver output bias from two open-loop currents
   The drain load of 170 ohm carried the difference of a 7.2 mA NMOS copy and a 4.0 mA PMOS copy,
   so dp sat at 0.62 V at tt and 0.47 V at ss_hot, and at ff, 1.08 V, 85 C with best-case
   passives four mismatch samples gave 0.55 to 0.67 V and band power of -9.13 to -10.92 dBm.
   A 3 % error in either copy moved dp by about 40 mV, and the shunt took a quarter of the
   signal current. The shunt is gone and an amplifier now holds dp at VDD/2 (below).

PMOS gates fed back from dp alone
   The PMOS gates first took their DC from dp through 10 kohm, so dp settled at VDD less the
   PMOS Vsg at the NMOS current: 0.46 V at tt and 0.27 V at ss_hot, where the NMOS is in
   triode (scratch runs of enable, bias and core from sleep). Vsg follows the PMOS threshold and
   not the supply, and no resistive network can move dp towards VDD/2 by the 0.02 to 0.29 V that
   the corners need. An amplifier compares 2/3 of dp with VDD/3 and drives the PMOS gates.

Amplifier inputs at VDD/4
   With dp/2 against VDD/4 the amplifier's output could not rise past about 0.6 V, short of the
   0.61 V that the PMOS gates need at ff_hot, and dp stayed 40 mV high there. The divider moved
   to 2/3 of dp against VDD/3.

Amplifier mirror at L 0.5 um
   In weak inversion the mirror's output carried more current than its diode at 0.3 V more Vds,
   which left FBI 28 mV above the reference at ff_hot. The mirror went to L 1 um and the pair to
   16 um at L 0.5 um on a 200 uA tail, for a unity-gain frequency near 100 MHz.

Filter cap on FBI
   A 54 fF cap on FBI put the second pole near 100 MHz and the phase margin at 33 deg at
   ff_hot. Without it, and with the divider at 10 and 20 kohm, the schematic gave 52 to 72 deg,
   and the extracted core 41.6 deg at ff_hot, where the wiring of FBI adds its share. At 5 and
   10 kohm the extracted core gives 51.4 to 70.4 deg (stability bench at the four corners), and
   51.9 to 72.6 deg on the final circuits (clean-clone run of 4e6dcc9).

PMOS gates preset only while the kick ran
   A replica of the PMOS at the NMOS current drove the gates only while the NMOS kick ran,
   about 1.3 ns at tt, while the bias was still starting. The gates fell back to 0.23 V when the
   kick ended and the amplifier then took over 25 ns to raise them, with dp near VDD. The
   replica now drives them for about 6 ns after EN, timed by an RC of its own.

Band power at -9.03 dBm in one mismatch sample
   With the shunt gone and 7.2 mA in the pair, the mismatch burst gave -7.33 to -9.03 dBm at ff,
   1.08 V, 85 C with best-case passives (``make mismatch-burst`` on 3f8e955), one sample short
   of the -9 dBm target. That sample also drew the least supply power, so the spread comes from
   the blocks' bias currents (dp stayed within 0.531 to 0.541 V). The pair went to 7.5 mA (a
   4.8 um replica), which put that sample at -8.58 dBm (scratch run of its first two samples).

Sleep current of the new driver logic
   The latch, the preset timer and the amplifier's switches raised the sleep current at ff_hot
   from 7.73 to 7.77 uA. A sleep operating point of the core with one device opened at a time
   (scratch, schematic core) put 23 nA on the kick NOR's PMOS stack, 11 nA on the preset NOR's,
   7.5 nA on each of two 2 um PMOS and 10 nA on the replica link, whose far end floats to VDD.
   Longer NMOS at L 0.25 um leaked more, not less. The same run showed 74 nA in each NMOS kick
   follower, whose drains sat on VDD. The followers now draw from a PMOS switch that sleep
   opens, the link is two devices in series and the PMOS of the logic are narrower, which
   brought the sleep bench at ff_hot to 7.66 uA.

Enable, divider and LFSR
------------------------

DC-coupled divider inputs
   Static inverters DC coupled to the tank worked at tt (4.2 GHz, 0.3 V peak) only for a tank
   common mode of 0.55 to 0.60 V and at ss for none, because the inverter threshold does not
   follow the tank common mode (0.45 to 0.47 V). AC-coupled inverters self-biased at their own
   threshold through 10 kohm of rppd fixed tt and ff_hot from 0.45 to 0.75 V.

Self-biased divider inputs at the slow corners
   At 1.08 V in ss an inverter biased at its threshold has a gain of about 1.15 at 4.2 GHz with
   90 degrees of lag, so a 0.3 V tank swing never became a full-swing clock, and the divider gave
   no chip clock at ss_hot or ss_cold. A PMOS-input latch never flipped because its NMOS latch
   (about 650 uA) overpowered the PMOS inputs (about 300 uA). DC-coupled chains, NAND-gated
   inputs, a resistor-loaded NMOS amplifier and clock devices driven straight from the tank
   failed too. The first divide-by-2 is now a CML master-slave pair AC coupled to the full
   differential tank swing, followed by a CML-to-CMOS converter and one TSPC stage. It divides
   at every corner from 3.6 to 4.8 GHz with 0.32 V peak per side (scratch logic benches).

CML divider output short of full swing
   At ss_cold and 4.8 GHz the converter's inverter swung only 0.24 to 0.95 V and the gated
   stage clock -0.04 to 0.79 V, because one 4 um gate drove the whole TSPC clock load, and no
   chip clock appeared. A second inverter and a 6/3/6 um clock gate fixed it.

CML divider bias too slow
   28 uA charged about 250 fF on the bias node, which took 8 ns to settle, and at ss_hot the
   divider had no output until 12 to 13 ns after EN. The bias capacitor went and the reference
   doubled, so the bias is within 3 % by 6 ns. The lower bias that this left (0.604 V against
   0.626 V) stalled the ring at ss_hot and 4.8 GHz with 2 um clock devices, so they are 3 um.

Imbalance resistor on the CML latch
   A 20 kohm pull-up on one master output, meant to break the symmetric start, collapsed the
   differential swing to 0.05 V at ss_hot and 4.8 GHz. We removed it. The latch starts from the
   tank's own imbalance 7 to 8 ns after EN, before the release.

Series reset device in the TSPC precharge path
   The precharge node reached only 0.39 V within the low half of the clock at ss_hot. The reset
   device left the path, and a NAND holds the first stage's clock high during reset instead.

First TSPC sizing
   With an ideal full-swing clock the stage toggled only to 4.5 to 5 GHz at ss because its
   output rose too slowly. A sizing sweep (precharge PMOS 3 to 2 um) raised it to 6.5 GHz.

Kick spread with mid-supply detectors
   Detectors that trip at VDD/2 put the kick 3.95 ns (ff_hot) to 6.44 ns (ss_hot) after EN, a
   ratio of 1.63 against the 1.67 that the 3 to 5 ns window allows. NMOS-heavy detectors made it
   1.81. PMOS-heavy detectors that trip near 0.65 VDD give 3.15 to 4.84 ns.

D and DB skew
   The TSPC output rises one gate later than it falls, so D and DB were 34.5 ps apart at tt. The
   complement comes from a copy of stage 15, and a weak cross-coupled pair between the two
   drivers brings the skew to 1.6 ps, at the cost of 24 ps more clock-to-data delay.

Chip window against the clock-to-data delay
   The LFSR's clock-to-data delay is 0.44 ns at ss, so the data edge falls inside the middle half
   of a chip-clock period that starts at the clock edge. The burst measurement delays each chip
   window by the clock-to-data latency read from the chip clock and data records.

Chip envelope ripple at the slow corners
   On the extracted core the burst at ss_hot and ss_cold gave no wake-up (burst, clean-clone
   run). The chips after a falling D read about 1.2 dB above final and those after a rising D
   about 1.1 dB below it, so the 1 dB band that defines the wake-up was never held. D and DB
   crossed near 0.5 V, where at ss_hot neither side of the quad conducts above sources at 0.3
   to 0.55 V. The mixer tail starved for about 100 ps at each data edge (srcp fell to 58 mV),
   and because the data edges are locked to the carrier phase, each edge gave the same pulse
   on one mixer output. Through the single-phase driver that pulse shifted the gate bias of
   the driver pair for about 1 ns (760 ohm and 1.3 pF). The LFSR output drivers now switch
   make-before-break. The first stage falls fast and can rise only after the other side has
   fallen, through the cross-coupled pair, and the second stage rises in 84 ps and falls in
   170 ps at ss_hot. D and DB cross at 0.96 to 0.99 V, srcp stays above 0.26 V, and the chip
   envelope holds within 0.5 dB from the first chip (scratch run at ss_hot, 40 ns). The burst
   then wakes in 14.1 ns at ss_hot and 13.7 ns at ss_cold.

Lock-up bench clock from one kit inverter
   The first lock-up bench drove the register's clock from a single sg13g2_inv_1, which swung
   CK only between about 0.1 and 0.7 V at 1 GHz into the fifteen stages and their wire, so
   the stages raced through and D rose at 6 ns from the all-zero state. The clock now comes
   through an sg13g2_inv_1 and an sg13g2_inv_8, a little weaker than the divider's output
   stage.

Lock-up bench CPU time
   At the configuration's numerics (gear, reltol 1e-4, 5 ps steps) 100 ns of the lock-up bench
   took 196 s of CPU. With the trapezoidal rule, reltol 1e-3 and solver steps up to 30 ps,
   resampled to 5 ps by linearize, 66 ns take 27 to 31 s, and at ss_hot the chips were the
   same, CK to D within 0.5 ps and the detector's mid-supply crossing within 8 ps of the
   reference settings. ``.option interp`` in place of linearize filled the record with values
   of hundreds of volts at that step, so it is not used.

Core layout
-----------

Each entry was found by the core's DRC or LVS in signoff, or by its core bench.

PMOS stripes on two nets
   LVS reported VDD on nine NMOS sources. The pmos PCell draws each Metal1 stripe twice, so one
   stripe took two nets. Duplicate shapes are dropped when the PCells are read.

Implant and resistor spacing
   pSD.b notches between neighbouring PMOS, and EXTB.b, EXTB.c and Sal.b between rppd 0.6 um
   apart. Each PMOS row has one pSD, and resistor rows keep 1.0 um between bodies.

Via arrays
   Overlapping via regions gave merged cuts (V1.a), and arrays larger than 3 by 3 broke V3.b1
   and V4.b1. A cut is placed only where none stands, with 0.29 um inside large arrays.

Ground through the substrate
   The key switch's VSS reached the rest of the net only through the substrate, which signoff
   refuses although netgen matched. Metal4 rails join VSS, VDD, ENI and ENB along the bottom.

Opens and shorts in the straps
   Straps that ended outside their trunk left sop, son and dp open, and the son route crossed
   the sop stack. Trunks were extended and son moved to another height.

Well and latch-up rules in the driver
   The NWell came too close to the NMOS row (NW.d), and a 34 um PMOS row had one ntap (LU.a). The
   rows are 2 um apart with an ntap every 12 um. The kick's logic row had ptaps only in the strip
   under its ten gate straps, 26 um from the top of the delay capacitor's 15 um finger (LU.b, for
   each part of an N+ active; the kit's deck, which tests each active shape as a whole, passed
   it). A second ptap strip now stands 1 um above that finger.

On/off ratio of the first drawn core
   The first extraction gave 36.5 dB at tt against 89.4 dB on the schematic without wire
   loads, because the sin straps ran beside sop and son (3.2 fF). Strap order and grounded
   shields gave 54.1 dB. Driver caps 8 um from the key switch input caps took it back to 44 dB,
   so they stay 25 um away.

Suppression of the first drawn mixer
   The LON trunk ran beside D (5.3 fF) and the neighbours of srcp and srcn differed, so nominal
   suppression was 43.2 dB extracted against 58.5 dB on the schematic. The mixer channel is
   now mirrored about the tail with grounded trunks, which gives 57.3 dB.

Wiring loss of the drawn core
   The extracted core gives 142 mV of carrier at tt against 190 mV on the schematic without
   wire loads. The driver gate nets carry 45 to 53 fF (10 fF estimated), dp 88 fF (40 fF),
   sop and son 40 to 49 fF (15 fF) and the mixer outputs 46 to 51 fF (15 fF).

Measurements
------------

Sleep drift check at nanoamperes
   The first whole sign-off run rejected the sleep bench at ss_cold: 0.003 uA over 1 to 2 us
   against 0.002 uA over the last 1 us failed the 5 % drift check, although both are solver
   residue. The check now allows 5 % or 0.1 uA, whichever is larger, which still rejects the
   microampere recharge that it exists to catch.

VTUNE trial past its end
   The first trim read 40 cycles from 22 ns in a 32 ns trial, which at 3.7 GHz ran past the end
   of the record and voided the burst. The trial now reads 32 cycles from 20 ns.

Trim against a drifting carrier
   With the old varactor return the trial read 4.000 GHz over 20 to 28 ns, but the carrier over
   the chips was 3.974 GHz, because the varactor gates still settled until about 45 ns
   (burst, tt). The burst now fails when its carrier over the chips is outside 0.5 %, and the
   re-shaped VCO is within 0.5 % by 7.3 ns at tt.

Logic bench currents
   The logic bench printed its divider and LFSR currents in amperes under names in mA. It now
   scales them, and its post script reads the first 100 chips of D and DB.

CPU time of the carrier bench on the extracted core
   On the first clean-clone run one carrier sample took 195 to 361 CPU-seconds (four at a time
   on 8 cores), so the 120 samples alone would have needed over 400 core-minutes. Magic
   extracts every finger as a transistor (273 against 48), which made the extracted core 2.4
   times as slow as the schematic one. The simulated netlist now merges the fingers back
   (tools/merge_fingers.py), the transient benches use KLU, the VTUNE check runs on the shorter
   data-low run, and the phasor windows are 4 ns long. A 20 ps print step moved the
   carrier by 0.7 % and the nominal suppression by 4 dB and saved no time, and the trapezoidal
   method moved the carrier by 1.1 %, so both were dropped at the time (carrier bench, tt, one
   run each). The next entry shows that the trapezoidal carrier was the closer one.

CPU time of the whole CI
   The clean-clone run of 177222d took 338 core-minutes against the budget of 200. The carrier
   bench took about 60 % of it and the five bursts about 28 %. With the trapezoidal rule (next
   entry), a looser reltol in the burst, tuning, bias and sleep benches, 20 ns burst trials,
   shorter carrier runs and a first VTUNE guess for each corner, the clean-clone run of 11b21c7
   took 178.3 core-minutes, of which the carrier runs took about 110 and the five bursts about
   30, by the run times of their folders. Two more clean-clone runs of the same circuits and
   benches took 172.0 and 188.8 core-minutes, so the margin to the budget is about 5 %.

Integration method and step
   Against a 2 ps gear run of the carrier bench's data-low run at tt (4.0415 GHz, 133.0 mV
   RMS at RFOUT, 0.847 V tank peak), gear at the bench's 10 ps read the carrier 1.5 % low,
   the tank 1.8 % low and RFOUT 3 % high, so the old 1 % VTUNE check held a carrier that was
   really about 4.06 GHz. The trapezoidal rule at 10 ps read 0.4 % low with the amplitudes
   within 0.5 %, in 12 % less CPU, and at 5 ps 0.04 % low. In the burst's whole transmitter
   (ss_hot, VTUNE 0.683 V) gear at 5 ps read 0.45 % low and the trapezoidal rule at 10 ps
   0.43 % low in 43 % less CPU, because the LFSR and divider edges set the step there and
   gear rejected more steps. At VTUNE 1.0 V gear at 5 ps damped the tank amplitude by 6 %
   (0.738 against 0.786 V, tuning bench, ss_cold). The carrier, burst, tuning and sleep
   benches now use the trapezoidal rule, the burst at 10 ps and the tuning bench at 5 ps.
   The carrier bench holds its internal step to 14 ps, where the carrier reads 0.9 % low and
   the amplitudes stay within 0.2 %, because it runs 124 times in CI. At ss_cold that took a
   sample from 68 to 48 CPU-seconds, and the nominal run and four samples moved by -3.4 to
   +3.0 dB of suppression, the worst of them (32.7 dB) by +0.1 dB. The burst at ss_hot moved
   by 0.02 dB of band power and 2 ps of wake-up between gear at 5 ps and the trapezoidal rule
   at 10 ps.

Carrier in one run
   One run with the data switched from low to high after the first window would have shared
   the 20 ns of wake-up between the two data states. It moved the suppression by 1 to 18 dB
   against the two-run bench on the same samples (tt, nominal and three samples). The gain
   is still rising by about 0.8 % between 18 and 35 ns, the two data states settle at
   different rates, and a data edge kicks the RFOUT baseline by -63 and then +83 mV and
   leaves the gain 0.1 to 0.4 % off for more than 10 ns. With both data states held to 50 ns
   the nominal tt suppression reads 53 to 57 dB in windows from 18 to 23.5 ns and settles at
   63.6 dB after about 37 ns, so the bench's figure is a conservative reading of the leak
   during the wake-up. The bench keeps two runs, of 22.5 and 30 ns, with the window at 20 to
   22.5 ns and the key-off window at 27.5 to 30 ns. ngspice's stop and resume kept their
   breakpoint into the next run in batch mode, so a run could not be checked and abandoned
   at 20 ns.

Phasor over part of a cycle
   The phasor sums ended at the nearest samples, so each run kept a different fraction of a
   carrier cycle, which read as about 6e-4 of spurious leak. In the tt steady state that
   method gave 59.9 dB against 63.6 dB. The window ends are now interpolated onto exact
   carrier crossings.

Phasors from the solver's own points
   The clean-clone run with the trapezoidal carrier bench voided 5 of the 120 carrier samples
   (ss_hot and ff_hot), because the VCO envelope differed by 0.06 to 0.15 dB between the two
   data runs against the 0.05 dB check. The envelope was a mean of the squared samples, and
   with the step held to 14 ps the solver's points fell at different carrier phases in the two
   runs. The fundamental of the same records differed by 0.007 dB or less. The phasors had the
   same weakness. On records whose steps follow the carrier phase by 1 ps either way, the
   sample mean read one VCO 0.4 dB apart and the trapezoidal sum over the points moved the
   suppression by 0.8 dB. The phasors are now taken on a 1 ps grid that cubic interpolation
   fills from the solver's points, and the envelope is the RMS of the fundamental. Read again
   from the records of that run, the voided samples give 39.3 to 47.8 dB, and four others
   that were read again moved by 0.14 dB or less.

Where the VTUNE trim lands
   At ss_cold a 15 mV shift of the trimmed VTUNE, well inside the 1 % check, moved single
   mismatch samples by up to 7 dB of suppression (44.5 against 49.9 dB). The figure reads
   the wake-up drift of two data states, so the worst of 30 samples, not one sample, is the
   figure to compare between bench versions.

First VTUNE guess of the carrier bench
   With one typed guess (0.645 V) every sample at ss_cold and ff_hot needed a second or third
   data-low run in the clean-clone run of 177222d, and with the trapezoidal bench the nominal
   runs at ss_hot, ss_cold and ff_hot needed two, about 40 % more CPU there. The deck now reads its supply and temperature in
   an operating point, through a thermometer source that touches no cell, and starts from the
   nominal trim of that corner (0.649, 0.680, 0.742 and 0.535 V at tt, ss_hot, ss_cold and
   ff_hot), so a mismatch sample needs one run. Elsewhere the tt guess and the secant steps
   stand.

Carrier bench from the enabled operating point
   Starting each carrier run from the enabled operating point, with the tank charged across
   its coil, would have saved the 20 ns of wake-up in each sample (54 CPU-seconds a sample at
   tt). With 0.8 V across the coil the enabled operating point did not converge at ss_cold.
   With 80 mV it converged at all four corners (50 to 82 CPU-seconds a run), but every
   mismatch sample at ss_cold failed it, so the bench starts from sleep with EN at 1 ns as
   before.

Carrier check past the end of the data-low run
   The clean-clone run voided 9 of the 30 ff_hot carrier samples. At the typed guess the
   carrier is about 3.7 GHz there, and the 15th rising crossing after 20 ns fell past the end
   of the 24 ns run, so the frequency measure found nothing. The check counted 11 cycles
   after that, and counts 6 in the 22.5 ns run now, which ends inside the run for a carrier
   down to 2.8 GHz. The burst's trial had the same
   fault at the crossing ff, 1.08 V, 85 C with worst-case passives (28 cycles from 16 ns in a
   24 ns trial) and now counts 24.

Band power window after a late wake-up
   At the crossing ss, 1.08 V, -20 C with best-case passives the chip ripple let the envelope
   enter the 1 dB band only at chip 98, and the band power and carrier windows, which started
   at the wake-up, held 2 ns, so the burst gave no figures (make crossings). Those windows now
   start no later than chip 60. Read again from the same record, the burst gives 100 chips,
   -6.25 dBm and a wake-up of 109.7 ns there.

Carrier bench that woke the transmitter twice a sample
   With the model bench in, a clean-clone run took 199.9 core-minutes (7835db8), and 184.3 after
   the tuning bench lost its two short runs (bdba689), against a budget of 150 once the model is
   in. About 117 of them were the carrier bench, whose 124 runs each woke the enable, bias, VCO,
   divider, LO buffer and core from sleep and spent 20 ns reaching a 2.5 ns window. Suppression
   is set by the LO buffer, the core and their mismatch, so the bench now holds the bias, the LO
   buffer fed by a 4.00 GHz sine of the VCO's swing through about 100 ohm, the extracted core
   and its load, and starts them from their enabled operating point, which converged at every
   corner and sample without the VCO's and divider's latches. The 124 runs took 29.5
   core-minutes under ``signoff sim`` with six jobs. Over the 30 samples of every corner the
   suppression now reads 36.4 to 59.3 dB, against 34.98 to 74.96 dB from the bench that woke the
   transmitter (clean-clone run of bdba689), and the on/off ratio at the four corners 47.7 dB or
   more, against 48.3 dB.
   The two benches differ sample by sample (44.4 against 48.9 dB and 57.6 against 49.8 dB for
   the first two samples at tt), because the old window fell while the bias was still
   settling, and a pure sine replaces the VCO's waveform.

VCO start that gave no figure under its floor
   With the VCO tail cut to 30 % (the planted fault vco_tail) the tuning bench's post printed
   no figure at tt, because the amplitude ended at 0.47 V, under the 0.6 V floor, and the
   start measure raised an error. A run with no figure is no catch. The start is now the run
   length after enable, a lower bound, whenever the amplitude ends under the floor, as the bias
   bench does for a reference that never starts, and the frequencies that can still be read
   are printed. The fault now reads 42.9 ns at every corner.

Model
-----

Each entry was found by the model bench (`signoff sim signoff/gazmit.toml model`) while it was
built.

Network response from the whole carrier path at ss_cold
   The first network deck held the VCO and the divider as well, at their enabled operating
   point. At ss_cold that operating point failed ("Transient op failed, timestep too small"),
   so the bench gave no figure there. The VCO's cross-coupled pairs and the divider's latches
   have more than one DC solution, and neither lies on the path from the mixer to RFOUT. The
   deck now holds the bias, the LO buffer with its inputs at the tank's common mode through
   rppd, the core and its load, and a diode-connected NMOS of the VCO's mirror size on the
   VCO's bias branch. At tt the response moved by under 0.01 dB (tilt over the band -2.003
   against -2.007 dB), and the operating point converges at all four corners.

Warnings read as failures
   The bench first failed on every run at tt, because it took any line with "singular matrix"
   as a simulation failure, and the PSP models warn so about their internal noise nodes in
   every operating point. It now fails on ngspice's error lines, aborted runs and "timestep too
   small" only, and on a non-zero exit.

Benches and build
-----------------

Layout fault whose build remakes the extraction
   With the core_via fault's build set to `make extracted`, the faulted copy stopped in its
   build, because signoff extract refuses a layout that does not match its schematic, and
   signoff counts a failed build as no catch. The extraction now removes the old netlists
   before it runs, and the fault's build passes when the extraction succeeds or leaves no merged
   netlist, so the faulted copy holds no netlist of the clean layout. The fault is caught by
   lvs of the core as before (57 nets in the layout against 56 on the core of 4e6dcc9, mixp and
   mixn unmatched).

Driver output probe under the transmitter
   The first mismatch burst lost every record with "no such vector xdut.xcore.xdriver.dp".
   signoff renames a probe of the drawn core to its flat extracted name (xcore.xdriver_dp) only
   where the deck holds the core itself, as the core bench does, and not below the
   transmitter. The burst now probes xdut.xcore.xdriver_dp, and a run on the schematic core
   would need the hierarchical name.

Restart
-------

Each entry was found by the restart bench (``make restart``), which enables the transmitter for
40 ns, lets it sleep and enables it again, with nodes of the bias, VCO, enable cell and core saved
in scratch copies of the bench.

Bias start-up disarmed by a short sleep
   After 3 ns of sleep the second burst woke in 17.38 ns at tt and 17.87 ns at ss_cold, against
   11.79 and 13.98 ns for the first burst of the same run. The reference's start-up acts while its
   node start is high, and in sleep only the weak pull-up of a few microamperes lifted start
   again, at about 0.17 V/ns at tt. start was at 0.27 V at the second EN rise (1.20 V after a long
   sleep), so the reference waited 4.9 ns for start to reach about 1 V and then overshot (ref_gate
   at 0.41 V against 0.30 V final). Every output of the bias followed, so the VCO swing came up
   0.9 dB high and RFOUT 3.2 dB high when the key opened, and both decayed over about 15 ns. A
   1 um PMOS on ENI now holds start at VDD in sleep.

Release brought forward by a short sleep at ss_cold
   With start held, the second burst at ss_cold woke 1.5 ns early (12.55 against 14.06 ns),
   because its chip 1 came 1.5 ns early. The enable cell's 600 fF release capacitor, discharged by
   a 1 um NMOS, still held 0.14 V at the second EN rise. The discharge NMOS is now 4 um, and the
   capacitor is under 1 mV within 2 ns of EN falling at ss_cold. With both changes and the
   driver of this tree, wake-up after 3 to 100 ns of sleep is within 0.31 ns of the long-sleep
   wake-up at every corner (``make restart`` on the circuits of 8debb1c, the restart note).

Start hold lifting the first start at ff_hot (open)
   The 1 um start hold also moves the first start from sleep at ff_hot, where the weak pull-up
   had held start at only 1.28 V against the leakage of xsense. start now begins at VDD and,
   through the hold's overlap, rises to 1.45 V against 1.40 V as ENI rises, so the reference
   starts harder and dips deeper afterwards (70 against 73 uA at 8 ns). bias_start went from
   17.40 to 17.90 ns and vco_start from 8.90 to 9.90 ns there, both far inside their 30 ns
   limits. A 0.3 um hold gave 17.80 and 8.90 ns in a scratch run of the bias and tuning benches
   at ff_hot, but it was not run through the restart, mismatch and crossing records, so the
   tree keeps the 1 um hold with which they were made.


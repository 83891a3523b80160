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
   so their finger counts are set from the simulated current.

Switch common mode from a divider
   With the switch nodes held at 0.18 V by an rppd divider they settled with a 7 ns time
   constant after the key turned on. The switch nodes now return to VSS, and KEYOFF clamps
   hold them there while the key is off and until the release.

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

Measurements
------------

Sleep drift check at nanoamperes
   The first whole sign-off run rejected the sleep bench at ss_cold: 0.003 uA over 1 to 2 us
   against 0.002 uA over the last 1 us failed the 5 % drift check, although both are solver
   residue. The check now allows 5 % or 0.1 uA, whichever is larger, which still rejects the
   microampere recharge that it exists to catch.

Plan review
===========

The plan was reviewed before any circuit existed, by reviewers who had only the specification
and the plan and worked concrete cases through it by hand. A second reading of the plan added
two cases (R1 and R2 below). The first whole circuit was then reviewed from its netlists, its
benches and a full sign-off run (DR14 to DR19), and the revised plan once more (DR20 to DR25).
The Delta-Vgs/R bias reference, a change of the plan, was reviewed from its netlist, transient
and operating-point runs of the bias bench's load, and mismatch operating points (R3 to R6).
No limit of the specification was eased. This table records each case, what we did about it,
and the run or test that covers it today. "Later" names the work that still has to add its
test, and "open" a case that is not closed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - From an all-ones seed the first 100 chips hold 16 transitions and a -10 dB bandwidth of
       0.15 GHz, so every burst is an almost unspread carrier.
     - high
     - Seed stages 1 to 15 = 111010011001001 (11,445 clocks after all ones), loaded by a static
       set or reset per stage. 55 transitions, -10 dB bandwidth 1.49 GHz.
     - ``tests/test_prbs.py`` (seed state, transitions, bandwidth, and the all-ones case);
       rows chips_typical and chips
   * - DR2
     - A runt chip-clock edge while the VCO swing grows leaves the mixed seed off the sequence.
     - high
     - The divider leaves reset only after the VCO swing is full, through an rppd and cap_cmim
       release delay in the enable cell: 11.2, 13.6, 13.1 and 10.2 ns after EN at tt, ss_hot,
       ss_cold and ff_hot, against VCO starts of 7.9, 11.9, 10.9 and 6.9 ns.
     - rows chips_typical and chips; the planted fault vco_tail (the VCO tail cut to 30 %) is
       aimed at vco_start, and its burst is recorded in ``doc/failures.rst`` (Planted faults)
   * - DR3
     - With the varactor bias referred to the tank common mode, and the thick-oxide varactor,
       the tuning range cannot cover 3.8 to 4.2 GHz at every corner.
     - high
     - Varactor AC coupled through cap_cmim, DC bias referred to VSS, chosen from its own C-V
       testbench (the lv PMOS, see the varactor note).
     - varactor testbench at four corners; tuning bench prints the tank common mode and the
       varactor bias; rows tuning_low and tuning_high
   * - DR4
     - At L = 0.13 um the cross-coupled stack does not fit 1.08 V at ss_cold.
     - high
     - Longer cross-coupled devices, with the stack budgeted at ss_cold.
     - tuning bench prints the amplitude and the tail's Vsd; row vco_start
   * - DR5
     - A constant-gm reference runs the tails at 0.56 to 1.7 times typical over the corners.
     - high
     - A Delta-Vgs/R reference with a Vgs/R share, whose terms all scale as 1/R and sum to a
       current about flat over temperature, and a low-supply boost on every output branch that
       is sensed through rhigh, so it also grows with worst-case passives (DR16). The PTAT share
       alone is the weak-inversion constant-gm core of this case, and the Vgs/R share, which
       falls with temperature and rises at ss, is what flattens it. The first
       cell, a Vgs/R reference with subtracted trims, held the four corners but fell 22 to
       40 % at ff with worst-case passives. The blocks now hold within 15 % of tt at the four
       corners and the seven crossings.
     - bias bench prints each tail current at every corner; row band_power
   * - DR6
     - The mixer-to-driver path loses 4 to 12 dB, and a DC-coupled driver tail has no
       headroom.
     - high
     - Mixer loads near 100 to 200 ohm, cap_cmim coupling on both sides of an NMOS T switch
       held at VSS, AC-coupled driver gates biased from a replica.
     - carrier bench; row band_power at the slow corners
   * - DR7
     - Mirror gates charge in 5 to 20 ns, and a kick fired at EN has rung down before the VCO
       tail is up.
     - high
     - Reference branches sized by charge, a start-up assist on the driver gates, and a kick
       fired by the enable cell after the tail is up.
     - bias bench (each tail's settling); row wake_up at every corner
   * - DR8
     - In a short run every carrier window lies inside the wake-up, so drift caps the
       suppression reading.
     - high
     - Two runs with the same stimulus, data high and low, phasors relative to the LO's own
       phasor in one window, and a 0.05 dB check of the LO's envelope between them. The bench
       now starts the bias, LO buffer and core in their enabled operating point with the LO from
       a 4.00 GHz sine, so the window (6 to 8.5 ns) lies after the coupling caps have settled
       rather than inside a wake-up (see DR29). The key-off phasor for on/off is taken from
       the tail of the data-high run, 5 ns after the key falls, instead of a third run.
     - ``tests/test_carrier.py`` (-30 dB leak, 1 dB ramp, 50 MHz offset, VCO drift);
       row carrier_suppression
   * - DR9
     - A fitted path delay can invert every chip.
     - high
     - Chips are read in the middle half of each period of the divider's own chip clock, with
       one carrier-phase alignment per burst. The LFSR's clock-to-data delay is 0.44 ns at ss,
       which would put the data edge inside an unshifted window, so the window is delayed by
       that latency, measured from the chip clock and data records (logic edges, not a fit
       of the carrier).
     - ``tests/test_burst.py`` (100 correct chips, one flipped chip k reads k - 1, any carrier
       phase, latencies of 0.1 to 0.7 ns, missing record fails)
   * - DR10
     - The sleep bench reads a decaying recharge of the tank, not leakage.
     - high
     - Every node held at a rail by an EN-driven switch, every branch cut off, static reset
       and seed. The bench holds EN low for 4 us and checks the 1 to 2 us mean against the last
       1 us, within 5 % or 0.1 uA, whichever is larger (at ss_cold the two means are 3 and 2 nA
       of solver residue, which a bare 5 % check rejected).
     - ``tests/test_sleep.py``; row power_down (5.4 uA at ff_hot); later: the per-block
       leakage table at ff_hot and the comparison with an EN-low operating point
   * - DR11
     - Start-up figures that cannot fail: a short run, a decaying ring, a bias stuck at zero.
     - high
     - 45 ns runs, last entry into the band, a floor, and a drift limit over the last 10 ns.
     - ``tests/test_startup.py`` (decaying ring, flat tank, still rising, under the floor);
       the planted fault that leaves out the bias start-up devices (the reference stays off and
       bias_start reads the run length as a lower bound); the planted fault vco_tail (the VCO
       ends under its 0.6 V floor at VTUNE 1.0 V at every corner, and vco_start reads the run
       length, 42.9 ns, as a lower bound)
   * - DR12
     - The kit's bondpad subcircuit is empty, so the output pole misses the pad.
     - low
     - Every bench that drives RFOUT adds 0.2 pF and the kit's ESD diodes beside the bondpad.
     - burst, sleep, carrier and tuning benches
   * - DR13
     - At a 10 ps print step a 4 GHz carrier reads 0.5 % low.
     - medium
     - Every deck states its step and integration method. The tuning bench reads frequencies
       with the trapezoidal rule at 5 ps, which read the carrier bench's tank at tt within
       0.04 % of a 2 ps gear run. The burst and the model bench read their carrier 0.43 % low
       (trapezoidal, 10 ps), which the trim holds as read. The carrier bench, whose LO is a
       4.00 GHz source, holds its internal step to 14 ps.
     - tuning bench, once at 2 ps and once at 10 ps at tt with gear: 10 ps read 0.36 to 0.54 %
       low over VTUNE 0.2 to 1.0 V. Against a 2 ps gear run of the carrier bench at tt, gear at
       10 ps read 1.5 % low, and of the burst's trial at ss_hot, gear at 5 ps read 0.45 % low
       (see the design failures, integration method and step)
   * - R1
     - With KEY high the output carries an unspread tone at full amplitude until the divider
       is released, and the wake-up row can pass before the spread output starts.
     - high
     - The enable cell gates KEY with the release, so the key switch stays off until the
       divider runs, and the wake-up row includes the release delay. Release budget 18 ns,
       met with 13.6 ns at ss_hot. Note that chip 1 lasts 2 to 3 ns, because the divider's own
       stages leave reset 1.5 ns after the release.
     - row wake_up (the envelope is measured from EN and the key opens at the release)
   * - R2
     - The stacked gate voltages of a complementary VCO at ss_cold force devices too large to
       oscillate at 4 GHz.
     - high
     - The PMOS gates are AC coupled and returned to VSS, so the stack is
       Vsd,tail + Vsd,p + Vgs,n and the devices stay short (L 0.2 um).
     - row vco_start at every corner; tuning bench prints the tail's Vsd
   * - R3
     - At ss, 1.2 V, -20 C with best-case passives, inside the specified ranges but at none of
       the corners or crossings, the LO buffer runs at +16.8 % and the core at +17.2 % of tt
       (bias bench transient). The reference is high with best-case rppd and the low-supply
       boost is still on, while the blocks' mirrors no longer lose headroom at 1.2 V.
     - high
     - Three attempts on the boost's sense, none met the 15 % budget at every corner and
       crossing (design failures, Bias reference); the cell is unchanged. Open, listed in
       signoff/pending.
     - open; the bias bench at this point through ``records/bias_mismatch.toml``
   * - R4
     - Mismatch at ff, 1.08 V, 85 C with worst-case passives, where the LO buffer is at -14.2 %
       of tt: over 12 mismatch seeds of the reference's operating point the LO branch's ratio
       to its own tt value has a sigma of 0.7 %, and the worst seed would put the LO at about
       -15.4 %.
     - medium
     - None yet. The bias bench with eight fixed-seed mismatch samples (``records/bias_mismatch.toml``)
       found the case worse than the estimate, because the samples also draw the blocks' own
       mirrors: the LO buffer spans -24.0 to +0.9 % of tt at this crossing and -11.8 to +16.0 %
       at tt. Open, listed in signoff/pending.
     - open; the bias bench under mismatch, outside CI
   * - R5
     - At tt the boost's diode current is the difference of about 40 and 37 uA, so its sigma
       over mismatch is 22 %, and the reference into the VCO and the driver moves by 6 to 7 %
       sigma from die to die, against 3 % for the core alone.
     - medium
     - None yet. Over eight mismatch samples of the bias bench the reference into the VCO spans
       96.1 to 123.1 uA at tt. No row limits the die-to-die reference, but it adds to every
       block's spread. Open, listed in signoff/pending.
     - open; the bias bench under mismatch, outside CI
   * - R6
     - The wider output mirrors and the boost PMOS sit off at full VDD in sleep and raise the
       bias cell's leakage from about 1.6 to 4.6 uA at ff_hot.
     - low
     - Accepted: power_down is 7.7 uA at ff_hot against the 10 uA row.
     - row power_down at every corner
   * - DR14
     - Every burst and carrier figure was taken at 3.69 to 3.78 GHz (VTUNE 0.6 V), off the
       4.00 GHz carrier.
     - high
     - The burst bench trims VTUNE to 4.00 GHz within 0.25 % by secant steps on 20 ns trial
       runs, and its post script fails a burst whose carrier over the chips is outside 0.5 %.
       The model bench trims the same way, and the carrier bench drives the LO buffer from a
       4.00 GHz sine (DR29). Each prints the carrier it read, and the burst and model benches
       print vtune_v. The re-shaped tuning curve (DR22) puts 4.00 GHz at about
       0.54 to 0.75 V over the corners.
     - ``tests/test_burst.py`` and ``tests/test_carrier.py`` (an off-carrier burst or carrier
       record fails); burst and carrier benches at every corner; crossings
   * - DR15
     - Band power was short at ss_hot (-11.1 dBm) and at two crossings.
     - high
     - Carrier at 4.00 GHz, a current-reuse driver (DR20, DR21) and a reference that holds the
       tails closer over the corners (DR16). Band power on the extracted core is in the
       README's results table, inside the -9 dBm target at every corner. At the crossings it
       is inside the -10 dBm row everywhere and 0.2 and 0.6 dB short of the target at ff,
       1.08 V, 85 C.
     - row band_power at every corner on the extracted core; the crossings run
   * - DR16
     - The bias bench measured copies of the mirrors that differ from the blocks, and the
       whole circuit drew -21 % and +17 % of tt over the corners.
     - high
     - The bias bench loads the reference with the built vco, lo_buffer, divider and core and
       prints every block's reference and supply current. A boost that flows mainly at 1.08 V
       and ss adds to every output branch what the blocks' mirrors lose to headroom there, and
       the reference's terms all scale as 1/R (DR5). The blocks hold within 15 % of tt at the
       four corners and the seven crossings. At 1.08 V the mixer tail's current is set by the
       LO pair's on resistance, so the LO pair is 96 um wide. The tail alone is still -17.7 %
       of tt at ss_cold and +19.0 % at ff_hot (open), while the core holds within 11 %.
     - bias bench at every corner and crossing (the mixer tail alone from scratch copies of
       it); open for the mixer tail alone
   * - DR17
     - The reference is a feedback loop with no stability shown.
     - medium
     - Locked row bias_stability. The stability bench measures the loop gain by double
       injection at the follower's gate. The first cell never reached 0 dB of loop gain at
       ss_cold (its mirror was in triode), and the Vgs/R cell that followed lost its crossing
       again at ss, 1.08 V, -20 C with best-case passives. The Delta-Vgs/R cell keeps 0.32 V
       on the mirror there and gives 69 to 89 degrees at the four corners and the crossings.
     - ``tests/test_loop.py``; row bias_stability at every corner; the crossings run
   * - DR18
     - The varactor note called an inversion-mode device accumulation-mode.
     - medium
     - The varactor note and the VCO say that the lv PMOS works in depletion and inversion.
       The varactor bench adds the same device biased into accumulation and keeps the
       thick-oxide varactor, so the departure from the specification is shown by numbers.
     - varactor bench at every corner, tables in the varactor note
   * - DR19
     - The KEYON driver was sized for a third of its load.
     - low
     - KEYON and KEYOFF drivers sized for 160 fF and 45 fF. The burst bench prints the KEYON
       10 to 90 % edge, 127 ps at tt.
     - burst bench (keyon_edge_ps) at every corner
   * - DR20
     - A complementary driver with its gates on opposite phases cancels the signal.
     - high
     - The NMOS and PMOS of the current-reuse pair both take the same phase through caps of
       their own, and the other phase drives a matched NMOS and PMOS gate-load dummy.
     - rows band_power and on_off at every corner on the extracted core
   * - DR21
     - Summing both phases at the same current gives no more signal.
     - high
     - Gain from current reuse, not from summing phases. In scratch runs of the core alone the
       reuse gave only 0.6 dB at tt and 0.8 dB at ss_hot, because the PMOS gates load a
       mixer-to-gate network that is already set by capacitance.
     - row power_on at tt and row band_power at every corner
   * - DR22
     - With the varactor gates at VSS, 4.00 GHz cannot sit at mid-range.
     - high
     - The varactor gates return to a divider from their own tank node, at 0.70 of the tank
       common mode (0.30 to 0.33 V), which moves the knee by about 0.3 V. The coil is 2.7 nH.
       f(0.4 V) is above and f(0.8 V) below 4.00 GHz at every corner and crossing, f(0.2 V) is
       4.47 GHz or more and f(1.0 V) 3.60 GHz or less. The divider matches the share of the
       enable step that reaches the gates through the coupling caps, so the carrier is within
       0.5 % by 7.3 ns after EN at tt.
     - tuning bench (f_vtune04_ghz, f_vtune08_ghz, f_settle) and varactor bench at every corner;
       burst bench prints f_settle_ns; crossings
   * - DR23
     - A VTUNE search in every carrier sample breaks the CPU budget.
     - medium
     - The carrier bench no longer holds the VCO (DR29), so it needs no VTUNE at all. Before
       that: a typed guess for each corner, picked by the deck's supply and temperature, and a secant
       step only outside 1 %, taken on the data-low run, the shorter of the two. The extracted
       core is simulated with its fingers merged into the schematic's devices (Magic gives 273
       transistors for 48), with every extracted capacitor kept, and the transient benches use
       KLU and the trapezoidal rule (the carrier with its step held to 14 ps). EN rises at
       1 ns and the phasors are read over 2.5 ns at 20 to 22.5 ns, 5 ns after the key opens at
       the slowest corner (key off at 22.5 ns, key-off phasor at 27.5 to 30 ns). A sample costs
       about 48 CPU-seconds at ss_cold. A start from the enabled operating point and a single
       run with the data switched between the windows were tried and dropped (see the design
       failures). .ci/run prints its wall and CPU time.
     - CPU time printed by .ci/run
   * - DR24
     - A loop inside the extracted core, or a break made in a copy, cannot be shown stable.
     - medium
     - The bias loop is broken at the follower's gate by zero-valued probes in the cell itself.
       The driver's output-bias loop (DR26) leaves the core between its FBO and FBI ports, which
       the transmitter joins, so the stability bench breaks it in the extracted netlist.
     - stability bench at every corner; rows bias_stability and driver_stability
   * - DR25
     - A slow supply ramp with EN high leaves the LFSR off its seed, and nothing escapes the
       all-zero state.
     - medium
     - A pseudo-NMOS NOR of the fifteen stages, with a weak load that is off while RST is high,
       sets stage 1 through its own reset when every stage is low. The datasheet asks for EN low
       while VDD ramps and states what the core does with EN high.
     - the lockup bench and the project's row lockup_escape (at most 6 chips) at every corner:
       1 to 3 chips at the corners and at the seven crossings, 3 in three mismatch samples at
       ss_hot; ``tests/test_lockup.py``
   * - DR29
     - The 124 carrier runs took about 110 of CI's 168 core-minutes, each waking the whole
       transmitter from sleep twice to reach a 4 ns window, and the model bench had yet to fit.
     - medium
     - The carrier bench holds only the bias, the LO buffer fed by a 4.00 GHz sine at the VCO's
       swing through about 100 ohm, the extracted core and its load, from their enabled
       operating point, in runs of 8.5 and 16.5 ns. The 124 runs took 29.5 core-minutes under
       ``signoff sim`` (-j 6), against about 117 before.
     - CPU time printed by .ci/run
   * - DR26
     - The driver's output DC was the difference of two open-loop currents in a 170 ohm shunt,
       and band power fell under -10 dBm in mismatch samples at ff, 1.08 V, 85 C with best-case
       passives.
     - high
     - The shunt is gone. An amplifier on a 200 uA tail compares 2/3 of dp with VDD/3 and drives
       the PMOS gates, so dp sits at VDD/2 and the PMOS carries the NMOS current. The loop is
       broken between FBO and FBI. A replica of the PMOS drives the gates for about 6 ns after
       EN so that the loop starts near its final level.
     - row driver_stability (at least 45 deg) at every corner; ``make mismatch-burst`` with
       eight fixed-seed samples at ss_hot and at ff_low_hot_bcs, recorded in the mismatch note:
       -8.77 dBm or more in every sample and dp within 0.494 to 0.546 V (on 8debb1c), where the
       open-loop driver had given dp of 0.452 to 0.516 V at ss_hot (sigma 25 mV, against
       7.3 mV now, make mismatch-burst on a17ed7e); ``make stability-mismatch``
   * - DR27
     - The driver's kick was an unlatched loop that stopped 60 mV short of the replica level,
       and the dummy phase carried no Miller load.
     - high
     - The sense sets a NOR latch that sleep clears, and the kick is NOR(done, ENB), so it fires
       once a wake-up. A 1.5 um sense device at a ninth of the replica density trips 176 to
       214 mV below rep at the corners (clean-clone run of 4e6dcc9) and 171 mV or more at the crossings. The dummies still carry no Miller load: the driven gates see Cgd times a
       gain of about 3 (76 and 91 fF of Cgd, so about 0.5 pF), which is stated here and in the
       datasheet, and the carrier bench reads suppression with that imbalance in place. In a
       scratch run of six samples at tt on the schematic core of 3f8e955, caps of 228 and 273 fF on the
       dummy gates moved the worst suppression from 42.16 to 42.18 dB. With the sense gate
       moved by 24 mV each way (about 4 sigma, a source in a scratch copy of the core), the
       kick ended within 0.4 ns of its nominal end and the envelope settled at the same time at
       every corner (scratch runs of enable, bias and core from sleep, on the circuits of 3f8e955).
     - row kick_trip_margin (at least 100 mV) at every corner; rows carrier_suppression and
       on_off; the mismatch burst
   * - DR28
     - After 3 ns of sleep the second burst settled 5 to 6 ns later than from a long sleep.
     - high
     - The bias reference's start-up node start kept the charge of the last burst, because only
       a weak pull-up lifted it in sleep, so the reference waited and then overshot. A PMOS on
       ENI now holds start at VDD in sleep, and the enable cell's release capacitor is emptied
       by a 4 um NMOS, which a 3 ns sleep at ss_cold did not manage with 1 um. Wake-up after 3
       to 100 ns of sleep is within 0.31 ns of the long-sleep wake-up at every corner, and every
       second burst matches 100 chips (``make restart`` on the circuits of 8debb1c).
     - ``make restart``, recorded in the restart note and the datasheet
   * - DR30
     - A bench run after ``make layout`` simulated the previous extraction.
     - low
     - The GDS and the merged netlist are file targets with the layout script, the PCell tool,
       the core schematic and the merge tool as prerequisites, and every bench target depends on
       the merged netlist. The core_via fault's build is ``make extracted``.
     - the Makefile; ``make -n burst`` after touching the layout script lists the layout and
       the extraction
   * - DR31
     - CI did not print the pending list.
     - medium
     - .ci/run prints signoff/pending whole.
     - .ci/run
   * - DR32
     - The core bench biased the drawn core with ideal tt currents at every corner.
     - low
     - The core bench takes IMIX and IDRV from the bias cell at the run's corner, enabled from
       the operating point, and prints both currents. They come within 1.4 % of the bias
       bench's, and the bench costs about 0.9 core-minutes more a CI run.
     - row core_on_off at every corner (core configuration): 52.2, 50.9, 51.2 and 52.8 dB at
       tt, ss_hot, ss_cold and ff_hot in the clean-clone run of 4e6dcc9
   * - DR33
     - Sign-off's table labels rows of the extracted core as schematic.
     - low
     - The README and the datasheet say which netlist each row ran, read from the run's own
       cells.spice, and note that sign-off's label says schematic for the rows that ran the
       extracted core.
     - README and datasheet

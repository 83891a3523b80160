Plan review
===========

The plan was reviewed before any circuit existed, by reviewers who had only the specification
and the plan and worked concrete cases through it by hand. A second reading of the plan added
two cases (R1 and R2 below). Every case was fixed in the plan or in the circuit, and no limit of
the specification was eased. This table records each case, what we did about it, and the run or
test that covers it today. "Later" names the work that still has to add its test.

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
     - rows chips_typical and chips; later: the planted fault that cuts the VCO tail to 30 %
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
     - A VGS/R reference whose threshold and rppd move together over the corners. The bias
       bench gives mixer tails of -10 to +1 % and driver references of -13 to +9 % of tt over
       the corners (the VCO tail is -16 % at ss_cold, from its own headroom).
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
     - Two runs with the same stimulus, data high and low, phasors relative to the VCO in a
       window (25 to 32 ns) after the worst wake-up plus 5 ns, and a 0.05 dB check of the VCO
       envelope. To halve the run time, the key-off phasor for on/off is taken from the tail of
       the data-high run, 5 ns after the key falls, instead of a third run.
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
       later: the planted faults on the bias start-up and the VCO tail
   * - DR12
     - The kit's bondpad subcircuit is empty, so the output pole misses the pad.
     - low
     - Every bench that drives RFOUT adds 0.2 pF and the kit's ESD diodes beside the bondpad.
     - burst, sleep, carrier and tuning benches
   * - DR13
     - At a 10 ps print step a 4 GHz carrier reads 0.5 % low.
     - medium
     - Frequencies are read at a 2 ps step, and every deck states its step. Both tuning rows
       keep more than 100 MHz of margin at every corner.
     - tuning bench at 2 ps; the comparison run at 10 ps has not been made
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

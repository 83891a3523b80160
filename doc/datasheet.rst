Gazmit: duty-cycled noise-like OOK UWB transmitter core
=======================================================

Gazmit is a transmitter core for low-data-rate UWB radios on IHP SG13G2 at 1.2 V. A 4 GHz LC
VCO is multiplied in a Gilbert mixer by a 1 Gchip/s pseudo-random chip stream, which spreads the
carrier into a noise-like BPSK band of about 3 to 5 GHz. A T-type switch keys that band on and
off with the data, and a current-reuse driver delivers it into 50 ohm. The chip clock is the
VCO divided by 4, so the centre frequency and the bandwidth follow the VCO and do not drift with
process as an analog chaotic oscillator does. The core sleeps between bits at leakage current
and wakes from enable to full output in about 10.5 to 14.2 ns.

Features
--------

- 4.00 GHz carrier, BPSK spreading at 1.00 Gchip/s by a 15-bit LFSR (x^15 + x^14 + 1), -10 dB
  bandwidth of 1.47 GHz or more
- Wake-up from EN to full output in 10.5 to 14.2 ns over the corners, every burst starting
  spread from a fixed seed, and the same within 0.31 ns after any sleep of 3 ns or more
- -4.5 to -6.6 dBm of band power (3.5 to 4.5 GHz) into 50 ohm over the corners, -7.8 dBm or
  more over the specified ranges and -8.8 dBm or more under mismatch, on/off ratio above 47 dB
- 23.9 mW while on at 1.2 V and 27 C, 7.7 uA asleep at the fast corner and 85 C
- Carrier suppression of at least 35.1 dB over 120 mismatch samples, untrimmed
- LFSR escape from the all-zero state within 3 chips, so no supply event leaves an unspread
  carrier
- Single 1.08 to 1.32 V supply, -20 to 85 C, no synthesized logic

The figures of this datasheet come from the clean-clone sign-off run of commit 4e6dcc9 unless a
line names another run.

Block diagram
-------------

::

               VTUNE
                 |
    EN --> [enable] --kick--> [vco] ==tank==> [lo_buffer] ==LO==> [mixer] => [key switch] => [driver] --> RFOUT
    KEY -->  |  |  \            ||                                  ^             ^
             |  |   \        [divider] --chip clock--> [lfsr] =D/DB=+             |
             |  |    \--reset, released after the VCO swing is full --^            |
             |  +--KEYON = KEY and released ----------------------------------------+
             +--> [bias] --reference currents--> vco, lo_buffer, mixer, driver

The mixer, key switch and driver form the drawn core (595 by 164 um). The VCO, divider, LFSR,
bias and enable are schematic blocks. The core's FBO and FBI ports carry the driver's
output-bias loop out and back, and the transmitter joins them. They are there so that the loop
can be broken in the extracted netlist for its stability check, and they must stay joined.

Ports
-----

======== ========= ============== ==========================================================
Port     Direction Level          Function
======== ========= ============== ==========================================================
VDD      supply    1.08 to 1.32 V single supply
VSS      ground    0 V
EN       input     CMOS           high: on; low: sleep, divider reset, LFSR seed loaded
KEY      input     CMOS           OOK data; high: output on once the chips run; low: isolated
VTUNE    input     0.2 to 1.0 V   VCO tuning, set by the system for 4.00 GHz
RFOUT    output    AC             single-ended into 50 ohm through the pad
======== ========= ============== ==========================================================

Operating conditions
--------------------

============================= ============================================================
Supply                        1.08 to 1.32 V
Temperature                   -20 to 85 C
VTUNE                         0.2 to 1.0 V, through 1 kohm in every bench
EN and KEY                    CMOS levels of VDD, edges of 100 ps or slower
RFOUT load                    50 ohm, with the pad (0.2 pF) and the kit's ESD diodes
============================= ============================================================

Electrical characteristics
--------------------------

Each row comes from the sign-off benches at the four corners of the specification: tt (1.2 V,
27 C), ss at 1.08 V and 85 C and at 1.08 V and -20 C with worst-case passives, and ff at 1.32 V
and 85 C with best-case passives. Min and max also take in the crossings of the specified
ranges (ff at 1.08 V, ss with best-case passives, ff at 1.32 V with worst-case passives and
ff at 1.32 V and -20 C), where those benches ran. "Extracted core" means the schematic blocks
with the drawn core simulated from its Magic extraction, with the parallel fingers of each
transistor merged into one device of ng fingers, as the kit's model expects, and every
extracted capacitor kept (``tools/merge_fingers.py``, which ``make extracted`` runs on
Magic's netlist). A netlist that keeps each finger as a device of its own counts each
finger's outer fringe capacitance again and reads lower band power. The generator of the tables
below reads which netlist a row used from the core's line in each run's netlist; sign-off's own
table labels those rows "schematic" all the same.
Carrier suppression and on/off ratio take min and max over the 30 mismatch samples of every
corner, from the bias, LO buffer and core in their enabled operating point with the LO from a
4.00 GHz sine at the VCO's swing. Every burst and model figure is taken at 4.00 GHz with VTUNE
trimmed at its corner.

.. begin: generated by tools/datasheet_table.py

Typ at tt, min and max over the four corners of the sign-off (the clean-clone sign-off run of 4e6dcc9) and over the crossings ff_high_cold_bcs, ff_hot_wcs, ff_low_cold_bcs, ff_low_cold_wcs, ff_low_hot_bcs, ff_low_hot_wcs, ss_cold_bcs, ss_hot_bcs (make crossings on the circuits of 4e6dcc9), which run every bench but the carrier, sleep and model benches.

.. list-table::
   :header-rows: 1
   :widths: 22 30 9 9 9 8 13

   * - Parameter
     - Conditions
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - Carrier frequency
     - over the chips, VTUNE trimmed
     - 3.999
     - 4.010
     - 4.017
     - GHz
     - schematic VCO
   * - VTUNE for 4.00 GHz
     - burst trim, within 0.25 %
     - 0.506
     - 0.655
     - 0.781
     - V
     - schematic VCO
   * - Lowest frequency
     - VTUNE 1.0 V
     - 3.386
     - 3.488
     - 3.614
     - GHz
     - schematic VCO
   * - Highest frequency
     - VTUNE 0.2 V
     - 4.466
     - 4.562
     - 4.673
     - GHz
     - schematic VCO
   * - Key switch opens
     - EN to KEYON at mid-supply
     - 9.46
     - 11.38
     - 14.99
     - ns
     - schematic blocks
   * - Wake-up
     - EN to envelope within 1 dB of final
     - 9.42
     - 11.81
     - 17.24
     - ns
     - extracted core
   * - Chips matched
     - from EN, against the reference PRBS
     - 100
     - 100
     - 100
     - chips
     - extracted core
   * - KEYON edge
     - 10 to 90 %, into the key switch
     - 82
     - 113
     - 164
     - ps
     - extracted core
   * - Band power
     - 3.5 to 4.5 GHz into 50 ohm
     - -7.78
     - -4.53
     - -3.11
     - dBm
     - extracted core
   * - On/off ratio
     - at the carrier, key on against key off
     - 47.7
     - 49.8
     - 50.8
     - dB
     - extracted core
   * - Carrier suppression
     - 30 mismatch samples a corner, untrimmed
     - 35.1
     - 46.5
     - 79.7
     - dB
     - extracted core
   * - Supply power, on
     - after wake-up
     - 18.68
     - 23.87
     - 29.06
     - mW
     - extracted core
   * - Supply current, sleep
     - EN low, last 1 us of 4 us
     - 0.005
     - 0.187
     - 7.658
     - uA
     - extracted core
   * - VCO start
     - EN to amplitude within 1 dB, VTUNE 0.2 and 1.0 V
     - 5.900
     - 6.885
     - 12.888
     - ns
     - schematic VCO
   * - Bias start
     - EN to reference within 1 %
     - 9.800
     - 22.485
     - 26.188
     - ns
     - schematic bias
   * - Bias loop phase margin
     - loop broken at the follower's gate
     - 68.6
     - 74.2
     - 88.7
     - deg
     - schematic bias
   * - Driver output DC
     - dp over the band power window
     - 0.486
     - 0.594
     - 0.680
     - V
     - extracted core
   * - Driver loop phase margin
     - loop broken between FBO and FBI
     - 47.1
     - 54.1
     - 78.0
     - deg
     - extracted core
   * - Driver kick trip margin
     - settled rep less the trip level
     - 171
     - 188
     - 216
     - mV
     - extracted core
   * - Core on/off ratio
     - core alone, LO at 4.00 GHz
     - 50.9
     - 52.2
     - 53.2
     - dB
     - extracted core
   * - LFSR lock-up escape
     - from the all-zero state
     - 0
     - 1
     - 3
     - chips
     - schematic LFSR
   * - Band power, model
     - 40 chips from 20 ns after EN
     - -6.26
     - -4.28
     - -4.28
     - dBm
     - model
   * - Band power, transistors
     - the same 40 chips
     - -6.42
     - -4.49
     - -4.49
     - dBm
     - extracted core
   * - Model error
     - band power, model against transistors
     - 0.06
     - 0.21
     - 0.21
     - dB
     - model
   * - -10 dB bandwidth
     - full period of the sequence
     - 1.477
     - 1.477
     - 2.210
     - GHz
     - model

.. end: generated by tools/datasheet_table.py

The crossings are recorded in the crossings report. Band power is lowest at ff, 1.08 V, 85 C,
-7.78 dBm with best-case passives, and supply power is highest at ff, 1.32 V, -20 C, 28.0 mW
(``make crossings`` on the circuits of 4e6dcc9). Wake-up reaches 17.2 ns at ff, 1.08 V, 85 C
with worst-case passives, where the key opens 14.8 ns after EN.

Under mismatch, eight fixed-seed samples of the burst at ss_hot and at ff, 1.08 V, 85 C with
best-case passives (``make mismatch-burst`` on 8debb1c, the mismatch note) gave band power of
-7.23 to -6.22 dBm and -8.77 to -6.62 dBm, and held dp within 0.494 to 0.513 V and 0.536 to
0.546 V (sigma 7.3 and 3.5 mV). Every sample matched 100 chips.

Timing
------

::

    EN      ____/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\_______
    KEY     _________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________________
    KEYON   _______________________/~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~\__________________
    RFOUT   -----------------------<chip 1><c2><c3> ... spread ...>------------------
                |<---- t_key ----->|
                |<------ t_wake ------->|

- t_key is the time from EN to the opening of the key switch (key switch opens, in the table).
  The divider and the LFSR leave reset only after the VCO swing is full, and KEYON, the key
  switch's gate drive, is KEY gated by that release, so every burst starts spread from the
  seed, whatever KEY does before.
- Chip 1 lasts 2 to 3 ns, because the divider's own stages leave reset about 1.5 ns after the
  release. Every later chip lasts exactly four VCO periods.
- t_wake, from EN to the first chip after which every chip stays within 1 dB of the final
  envelope, is the wake-up of the table.
- KEY may change at any time. It opens or closes the T switch only, so the chips run on while
  KEY is low. The switch's gate drive (KEYON) rises in the edge given in the table.
- EN low stops every branch and loads the seed. The sleep current is read over the last 1 us
  of 4 us with EN low.

Restart
-------

Sleep clears every node that sets the next wake-up, so a burst that follows a short sleep
starts as one that follows a long sleep. With EN high for 40 ns, low for the sleep and high
again, the second burst matched 100 of 100 chips from the seed at every corner and sleep, and
its wake-up was within 0.31 ns of the long-sleep wake-up (``make restart`` on the circuits of
8debb1c, the restart note):

============ ========= ========= ========= ========= ==========
Corner       3 ns      10 ns     30 ns     100 ns    long sleep
============ ========= ========= ========= ========= ==========
tt           12.12     11.76     11.80     11.81     11.81
ss_hot       14.39     14.37     14.17     14.17     14.17
ss_cold      13.98     14.19     14.00     14.00     14.00
ff_hot       10.61     10.48     10.52     10.52     10.52
============ ========= ========= ========= ========= ==========

Wake-up in ns against the sleep before it:

.. image:: restart.png

Power-up
--------

The seed is loaded only while the reset from the enable cell is high, and that reset follows EN
through an RC delay. EN must therefore be held low while VDD ramps, and raised only once VDD is
inside its range. With EN tied high during a slow ramp, the register starts from whatever state
the ramp leaves, and the burst is spread but not the reference sequence until EN is next taken
low. If that state is all zeros, the lock-up escape sets stage 1 and the register runs the
sequence within the number of chips given in the table (LFSR lock-up escape), so the output
is never an unspread carrier for longer than that. Any later low pulse on EN of 3 ns or more loads the seed
again (see Restart below).

Application notes
-----------------

VTUNE trim
   VTUNE is an open-loop control. The system sets it for 4.00 GHz once per corner of its own
   (temperature and supply), for example from a frequency count of the chip clock. Near
   4.00 GHz the tuning slope is -2.17 to -2.24 GHz/V over the corners (``make tuning-curve`` on
   the circuits of 2810c71), so a 0.5 % trim is a window of about 9 mV. The trims of the four
   corners are in the table (VTUNE for 4.00 GHz). At ss the curve peaks at 0.3 V rather than
   at 0.2 V (4.65 against 4.62 GHz at ss_cold), so VTUNE under 0.3 V gains no frequency there.

Duty cycling
   EN may follow the data. Each rise of EN starts a burst from the seed after t_key, and the
   output reaches full envelope at t_wake, so a bit of length T_bit carries about
   (T_bit - t_key) x 1 Gchip/s chips. The model's records of OOK at 20 kbps, 1 Mbps and
   10 Mbps are in the long spectra report (``make spectra``, from the model bench at tt on
   16a485f). At 10 Mbps every burst repeats the same chips from the seed, so the spectrum
   gathers into lines, and its peak in 1 MHz rises to -28.6 dBm against -33.0 dBm for the full
   period sent continuously.

Output matching
   RFOUT is AC coupled from the drains of the current-reuse pair and expects 50 ohm to ground
   with the pad and ESD diodes. The pair has no resistive load of its own. An amplifier holds
   its drains at VDD/2, so the output swing is centred between the NMOS and PMOS headroom at
   every corner, and the pair's whole signal current reaches the load. The other phase of the
   key switch drives a gate-load dummy whose drains sit on the rails, so it misses the Miller
   load of the driven gates, about 0.5 pF. Caps that stood in for it moved the worst carrier
   suppression of six scratch samples at tt by 0.02 dB. The network from the mixer to RFOUT falls by about 2 dB from 3.5 to
   4.5 GHz, which the model takes from an AC run of the extracted core. No on-chip
   pulse-shaping filter is built yet.

Curves
------

Tuning curve at the four corners:

.. image:: tuning_curve.png

Burst from enable at tt (EN, the chip clock, RFOUT and the envelope of each chip):

.. image:: burst_tt.png

Output spectrum of 40 chips at tt, the transistors against the model:

.. image:: spectrum_tt.png

Core layout:

.. image:: core_layout.png

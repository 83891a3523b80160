Block interfaces
================

Every block is one subcircuit in ``cells/NAME.spice``. The top level
``cells/transmitter.spice`` wires them together with the net names below.
Port order is fixed; the benches and the top level rely on it.

Ports
-----

========== ====================================================== =====================================
Cell       Ports (in order)                                       Notes
========== ====================================================== =====================================
enable     EN KEY ENI ENB KICK RST RSTB KEYON KEYOFF VDD VSS      all CMOS levels
bias       ENI ENB IVCO ILO IMIX IDRV VDD VSS                     current outputs, sourced from VDD
vco        VTUNE ENI ENB KICK IBIAS OUTP OUTN VDD VSS             OUTP/OUTN are the tank nodes
lo_buffer  INP INN ENI ENB IBIAS LOP LON VDD VSS                  INP/INN on the tank nodes
divider    INP INN RST ENI ENB CK VDD VSS                         INP/INN on the tank nodes
lfsr       CK RST D DB VDD VSS                                    D is stage 15
core       LOP LON D DB KEYON KEYOFF ENI ENB IMIX IDRV FBO FBI    mixer, key_switch and driver; FBO
           RFOUT VDD VSS                                          and FBI are joined outside (fb)
========== ====================================================== =====================================

The core holds three subcircuits, wired inside it through mixp/mixn (mixer outputs) and sop/son
(the key switch's switch nodes, which the driver's coupling caps take):

========== ====================================================== =====================================
Subcircuit Ports (in order)                                       Notes
========== ====================================================== =====================================
mixer      LOP LON D DB ENI ENB IMIX OUTP OUTN VDD VSS            180 ohm rppd loads
key_switch INP INN KEYON KEYOFF sop son VSS                       series, shunt, series NMOS at VSS
driver     INP INN ENI ENB IDRV FBO FBI RFOUT VDD VSS             INP drives the current-reuse pair,
                                                                  INN its gate-load dummies; FBO to
                                                                  FBI closes the output-bias loop
========== ====================================================== =====================================

Top-level nets
--------------

========= ============ ==========================================================
Net       Driven by    Meaning
========= ============ ==========================================================
eni, enb  enable       buffered EN and its complement
kick      enable       one-shot pulse that fires the VCO kick device, after the VCO tail is up
rst, rstb enable       divider reset and LFSR seed load; high while EN is low and
                       until the release delay after EN has passed
keyon     enable       KEY and not rst: drives the key switch series devices
keyoff    enable       complement of keyon: drives the key switch shunt device
ivco      bias         reference current into the VCO's mirror diode (100 uA)
ilo       bias         reference current into the LO buffer's mirror diode (50 uA)
imix      bias         reference current into the mixer's mirror diode (100 uA)
idrv      bias         reference current into the driver's mirror diode (200 uA)
fb        core         the driver's output-bias loop, from FBO (dp through 5 kohm) to FBI
tankp/n   vco          tank nodes, 4 GHz
lop, lon  lo_buffer    LO into the mixer's lower pair
ck        divider      chip clock, 1 GHz
d, db     lfsr         chip data and complement into the mixer quad gates
========= ============ ==========================================================

Timing conventions
------------------

* While EN is low, every block draws leakage only and every node sits at a rail.
* The kick fires once the VCO tail current is up.
* RST falls after the VCO swing is full (release), at most 18 ns after EN at
  every corner.
* CK is high while RST is high. The divider's stages leave reset about 1.5 ns
  after RST falls, so the first rising edge of CK comes 2 to 3 ns after the
  release, and never less than one chip period. The LFSR shifts on every
  rising edge of CK. Chip 1 is therefore stage 15 of the seed, held from the
  release to the first rising edge, and is longer than the chips after it.
* The LFSR holds the seed while RST is high, stages 1 to 15 =
  1 1 1 0 1 0 0 1 1 0 0 1 0 0 1. On each rising edge of CK stage 1 takes
  stage 14 XOR stage 15, and stage k takes stage k-1.
* When every stage of the LFSR is low, a slow detector sets stage 1 through its
  reset input, so the register leaves the all-zero state within a few chips.
  The normal sequence never holds fifteen zeros and never fires it.
* KEYON is low until the release, so every burst starts spread, and the
  wake-up time includes the release delay.

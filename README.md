# Gazmit

Gazmit is a duty-cycled, noise-like OOK transmitter core for low-data-rate UWB radios on IHP
SG13G2 at 1.2 V (1.08 to 1.32 V, -20 to 85 C). A 4 GHz complementary LC VCO is multiplied in a
Gilbert mixer by a 1 Gchip/s pseudo-random chip stream from a 15-bit TSPC LFSR
(x^15 + x^14 + 1), which spreads the carrier into a BPSK band of about 3 to 5 GHz. A T-type
switch keys that band on and off with the data, and a common-source driver delivers it into
50 ohm. The chip clock is the VCO divided by 4, so the centre frequency and the bandwidth are
set by the VCO and the divide ratio rather than by an analog chaotic oscillator. The core
sleeps between bits and wakes from enable to full output in under 30 ns.

```
            VTUNE
              |
 EN --> [enable] --kick--> [vco] ==tank==> [lo_buffer] ==LO==> +------------- core ---------------+
 KEY -->  |  |  \            ||                                | [mixer] => [key_switch] => [driver] --> RFOUT
          |  |   \        [divider] --chip clock--> [lfsr] =D/DB=>   ^            ^                 |   50 ohm
          |  |    \--reset (delayed release) --------^               |          KEYON              |
          |  +--KEYON = KEY and released ---------------------------------------+                  |
          +--> [bias] --reference currents--> vco, lo_buffer, mixer, driver   +--------------------+
```

Every block is a hand-written SPICE subcircuit in `cells/`, sized from gm/ID and gate-delay
tables that `make tables` generates with ngspice. The top level `cells/transmitter.spice`
wires the blocks together (see `doc/blocks.rst` for ports and nets).

## Results

RESULTS_TABLE

The VCO, LFSR, divider, bias and enable stay schematic. The core (mixer, key switch, driver) is
schematic too until its layout is drawn, so the rows that the specification states on the
extracted core (wake-up, on/off ratio, band power) are met on the schematic only. Every row that
is not met, and every part not built yet, stands in `signoff/pending` with its reason.

## Design notes

- The VCO's PMOS cross-coupled gates are AC coupled and returned to VSS, with a PMOS tail at the
  top, so the 1.08 V stack is Vsd,tail + Vsd,p + Vgs,n. A DC-coupled stack left the tail under
  2 mV of headroom at ss_cold.
- The divider's first divide-by-2 is a CML master-slave pair AC coupled to the tank, followed
  by a CML-to-CMOS converter and one TSPC stage. Static input inverters gave no chip clock at
  the slow corners.
- Only one side of the common-source driver carries current (6.7 mA into 85 ohm at tt). The
  other side is a gate-load dummy, and the current went to the mixer tail (5.4 mA) and the LO
  buffer (2 mA).
- KEYON is KEY gated by the divider's release (11 to 14 ns after EN), so every burst starts
  spread and the wake-up time includes the release. Chip 1 lasts 2 to 3 ns.
- While the bias and the driver's gate bias start, RFOUT shows a step of about 50 mV through the
  output DC block, before the key opens (see `doc/burst_tt.png`).

![Burst at tt](doc/burst_tt.png)

`doc/burst_tt.png` was made by `tools/plot_burst.py` from `signoff sim signoff/gazmit.toml
burst --corner tt` on this design: EN and the chip clock, RFOUT, and the RMS of each chip
relative to the final chips.

## Running

The main job, one burst of the whole transmitter at the typical corner, printing its figures
(chips matched, wake-up, band power, supply power):

    make burst

The tests: the unit tests of the measurement code, then the whole sign-off run over every
corner and mismatch sample (about an hour on 8 cores):

    make test

`make BENCH CORNER=ss_cold` runs one bench at one corner, and `make tables` writes the sizing
tables into `build/tables/`. `.ci/run` installs the Python packages of `requirements.txt` and
runs `make tables` and `make test`.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines, together
with ngspice and the IHP SG13G2 kit under `$PDK_ROOT`. `signoff run signoff/gazmit.toml` runs
every bench at the four corners of the specification (tt; ss at 1.08 V and 85 C; ss at 1.08 V
and -20 C; ff at 1.32 V and 85 C), with 30 fixed-seed mismatch samples for carrier
suppression, and holds each figure to the locked limits in `signoff/gazmit.limits.toml`. Its
last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed is on the pending list.

## Varactor

The kit has no sg13_lv varactor. The VCO tunes with an sg13_lv_pmos (140 um by 1 um) whose
source, drain and n-well are tied to VTUNE, with its gate AC coupled to the tank and returned
to VSS, so VTUNE alone sets its bias. We chose it over the thick-oxide sg13_hv_svaricap from
the varactor testbench at all four corners: at the working amplitude the lv device gives a
branch capacitance ratio of 1.7 to 2.5, against 1.15 for the svaricap, which cannot cover 3.8
to 4.2 GHz once the fixed tank capacitance is counted. The tables are in `doc/varactor.rst`.

## Documents

- `doc/blocks.rst`: ports, top-level nets and timing conventions of every block
- `doc/design_review.rst`: the plan review, each case with its fix and the test that covers it
- `doc/varactor.rst`: the varactor C-V tables and the choice
- `doc/failures.rst`: design failures met while building, with cause and fix

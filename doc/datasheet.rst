5 GHz zero-IF I/Q receive front end
===================================

The IP is the receive front end of a Wi-Fi radio for the 5.15 to 5.35 GHz band,
built from IHP SG13G2 ``sg13_lv`` devices on a 1.2 V supply. A differential
cascode LNA with inductive source degeneration drives two double-balanced
passive NMOS quads, I and Q, through coupling capacitors, and the quads mix the
RF signal directly to baseband. The quads carry no DC current, so their switches
add no flicker noise at the baseband outputs. Self-biased inverter buffers
square up the four LO phases that the system supplies, and a current mirror sets
the LNA bias from a supplied reference current. The baseband filter that follows
is not part of the IP.

Block diagram
-------------

.. code-block:: text

                              vdd    ibias
                               |       |
                        +------+-------+------+
                        |       lna_bias      |  mirror, cascode gate, vcm divider
                        +--+-------------+----+
                           | gate bias   | vcm
                           v             v
   rfp --+-- Cin -- Lg --+---------------------+-- Cc --+--> mixer_quad I --> bbip, bbin
                         | lna: lna_core M1,M2 |        |      (lo0, lo180)
   rfn --+-- Cin -- Lg --+ Ls, gate-source MIM +-- Cc --+--> mixer_quad Q --> bbqp, bbqn
                         | tank Ld, Cex, Rd    |        |      (lo90, lo270)
                         +---------------------+        +-- Rb to vcm

   lo0, lo90, lo180, lo270 --+--> lo_amp --> lo_driver --> quad gates (one chain per phase)
                             |
                             +--- phase_trim (I pair, Q pair) <-- trim_complement <-- trim0 .. trim5

Each baseband output is bled to vcm through about 1 Mohm, which holds it there
while the LO is idle. ``lna_core`` (input pair and cascodes) and ``mixer_quad``
are drawn and extracted. ``lna_bias``, ``lo_amp``, ``lo_driver``,
``gain_step``, ``phase_trim`` and ``trim_complement`` are schematics with
estimated wire loads, and the coils are lumped with a Q of 10 at 5.25 GHz.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Contents
   * - ``lna_core``
     - input pair M1 (72 um in 8 fingers of 9 um) and cascodes M2 (128 um in 8
       fingers of 16 um), L = 0.13 um, drawn in common centroid
   * - ``lna``
     - ``lna_core``, Lg = 4.8 nH, Ls = 0.2 nH, 80 fF gate-source MIMs, Ld = 2.5 nH
       with 0.27 pF and 177 ohm across it, Cin = 3 pF, Cc = 1.9 pF, Rb = 5 kohm
   * - ``mixer_quad``
     - four 8 um switches in 2 fingers, used once for I and once for Q, drawn
   * - ``lo_amp``
     - ``lo_amp_core`` with its self-bias loop closed: a class-A input stage
       (NMOS and PMOS each coupled through 150 fF, the NMOS self-biased through
       12 kohm, the PMOS biased from a quarter-size replica, about 300 uA), then
       two inverters, each coupled through a MIM and self-biased at its own
       trip point; in sleep a PMOS header opens the input stage from vdd and
       an NMOS footer under each coupled stage opens its path to vss
   * - ``lo_driver``
     - one inverter (8 um NMOS, 14 um PMOS) driving one gate pair of a quad,
       its input held at vdd in sleep
   * - ``lna_bias``
     - diode-connected mirror (100 uA sets about 3.1 mA in each input device),
       10 kohm gate feeds, RC-filtered cascode gate and the vcm divider; in
       sleep the diode connection and the divider open and the mirror gate is
       pulled to vss
   * - ``gain_step``
     - one 60 um PMOS across the LNA tank, on in low gain
   * - ``phase_trim``
     - on each antiphase pair of LO ports: MIMs of 1 to 32 units (2.81 fF a
       unit at tt) and a fixed unit from each port to a bottom plate, one NMOS
       between the two plates of each weight, the plates held through 100 kohm
       at vss while the weight is on and at vcm while it is off
   * - ``trim_complement``
     - six inverters, the complement of the trim code for the I bank and the
       Q bank's holds

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 26 12 62

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.2 V supply and ground
   * - rfp, rfn
     - in
     - RF input, 100 ohm differential, DC at 0 V outside the IP
   * - ibias
     - in
     - reference current into the bias mirror, 100 uA
   * - lo0, lo90, lo180, lo270
     - in
     - four-phase LO, 50 % duty, each phase 0 dBm from 50 ohm
   * - bbip, bbin
     - out
     - I baseband, differential, at vcm
   * - bbqp, bbqn
     - out
     - Q baseband, differential, at vcm
   * - en
     - in
     - high: receive; low: sleep; static CMOS level
   * - gain_low
     - in
     - high: low gain; low: high gain; static CMOS level
   * - trim0 .. trim5
     - in
     - I/Q phase trim code, 0 to 63, trim5 the most significant; 32 is the
       centre; static CMOS levels

The baseband outputs sit at vcm, which ``lna_bias`` makes with a divider from
vdd (about 2 kohm Thevenin), so the common mode follows the supply. The filter
that follows must accept it. With the LO idle each self-biased LO stage rests at
its trip point and the quad gates near 0.5 V, under the switches' threshold above
vcm, so every switch is off and the outputs are held at vcm by the bleeds.

Modes
-----

.. list-table::
   :header-rows: 1
   :widths: 22 10 12 56

   * - Mode
     - en
     - gain_low
     - State
   * - Receive, high gain
     - high
     - low
     - every row of the electrical characteristics below
   * - Receive, low gain
     - high
     - high
     - the tank shunted by ``gain_step``: conversion gain about 15 dB lower,
       input P1dB at the input pair's own limit
   * - Sleep
     - low
     - either
     - LNA off, reference path and vcm divider open, LO buffers without a path
       between the supplies and their input gates at vss, every quad gate at
       vss, also with the LO running

In sleep ``ibias`` has no path to vss, so a reference fed from a PMOS mirror
stops by itself. A reference that is an ideal current source must be switched
off by the system in sleep. vcm and the baseband outputs fall to vss. After en
rises, with the supply, reference and LO already on, the receiver reaches the
start-up row's ready condition within the wake time below, because the quad
nodes recharge to vcm through their bias resistors. The mode rows in the table
below give the sleep current, wake time, gain step, and the low-gain I/Q phase,
S11 and P1dB.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd
     - 1.08
     - 1.2
     - 1.32
     - V
   * - Temperature
     - -20
     - 27
     - 85
     - C
   * - RF frequency
     - 5.15
     -
     - 5.35
     - GHz
   * - RF source impedance, differential
     -
     - 100
     -
     - ohm
   * - Reference current into ibias
     -
     - 100
     -
     - uA
   * - LO power of each phase, from 50 ohm
     - -5
     - 0
     - +3
     - dBm
   * - LO duty of lo0 and lo90 (lo180 and lo270 the complement)
     - 45
     - 50
     -
     - %
   * - IF
     - 0.1
     -
     - 20
     - MHz
   * - Load on each baseband output
     -
     - 3
     -
     - pF

The LO range comes from ``make lo-drive``, which runs the conversion bench at
band centre at the four corners on the extracted core (circuits and benches of
commit 13b80b4): with each phase at +3 dBm, or with lo0 and lo90 at 45 % duty,
every run converts with 13.2 to 17.7 dB to I and Q and an I/Q phase within 0.18
deg of 90. At -6 dBm tt, ss_hot and ff_cold convert (13.3 to 15.0 dB, I/Q phase
within 0.9 deg of 90) and ss_cold, where the chain is slowest, does not (2.5 dB
to Q, 70.8 deg); there -5 dBm converts with 14.7 dB to I, 13.7 dB to Q and 90.5
deg. The lo_margin row holds the gain with each phase at -3 dBm at every
corner.

Every figure below comes from a transistor-level simulation (or the model, where
stated) at the four sign-off corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Resistors, capacitors, HBTs
   * - tt
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ss_cold
     - ss
     - 1.08 V
     - -20 C
     - wcs
   * - ss_hot
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ff_cold
     - ff
     - 1.32 V
     - -20 C
     - bcs

Electrical characteristics
--------------------------

The testbenches drive the front end from two 50 ohm source resistors held at
290 K and four LO sources (0.894 V peak-to-peak trapezoids with 20 ps edges
behind 50 ohm), and load each baseband output with 3 pF. A band point is an RF
tone at 5.15, 5.25 or 5.35 GHz. The conversion, compression and start-up
testbenches put the LO 20 MHz below it and drive -40 dBm, where the input power
is the available power of the differential source. The conversion gain is the
differential I (or Q) amplitude over half the source EMF, the voltage across a
matched input. The LO leakage is taken with the LO alone at 5.25 GHz over 20
fixed-seed mismatch samples, and the image rejection from the I and Q amplitudes
and phases of 8 samples at tt, at the centre trim code and at the code that the
trim bench's search finds. The ``vcm_level``, ``operating_point``,
``lo_margin``, ``image_rejection``, ``image_rejection_trimmed``,
``iq_trim_reach``, ``lo_device_voltage``, ``lo_device_voltage_sleep`` and
``iip3_least`` rows and the mode rows
(sleep current, sleep hold, wake time, gain step, and the low-gain I/Q phase,
S11 and P1dB) are the project's own, the others are the specification's. The
sleep and wake rows feed ``ibias`` from a PMOS mirror, the sleep current counts
vdd's current and the reference's, and the low-gain P1dB runs at ss_hot, where
it was least in a run at all four corners. The device voltage row reads every
transistor of the trim banks, their code inverters and the LO chains in receive
at codes 32, 0 and 63, and the sleep one the same transistors in sleep at code
0, where the Q ports carry no trim unit and the I ports all 64. The run is the
one inside the clean-clone ``.ci/run`` at commit fed9c92. The plots below name
their runs.

.. generated by scripts/datasheet.tcl from build/signoff/frontend/spec/values.csv (make datasheet-table), do not edit by hand

This table is generated by ``scripts/datasheet.tcl`` (``make datasheet-table``)
from the values that ``signoff run signoff/frontend.toml`` wrote in its run of
2026-12-26 15:42 UTC, with lna_core and mixer_quad extracted and coil,
gain_step, lna_bias, lo_amp, lo_driver, phase_trim and trim_complement from
their schematics. Minimum and maximum are taken over every point of the row.
Typical is tt at the middle band point, or the median of the tt mismatch
samples.

.. list-table::
   :header-rows: 1
   :widths: 24 16 12 9 9 9 6 15

   * - Parameter
     - Conditions
     - Limit
     - Min
     - Typ
     - Max
     - Unit
     - Source
   * - I/Q phase, Q minus I, band centre
     - tt, 5.25 GHz
     - 80 to 100
     - 89.87
     - 89.87
     - 89.87
     - deg
     - extracted core, run of 2026-12-26 15:42 UTC
   * - I/Q phase, Q minus I
     - every corner, 5.15, 5.25 and 5.35 GHz
     - 80 to 100
     - 89.76
     - 89.87
     - 90.02
     - deg
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Conversion gain, I
     - every corner, 5.15, 5.25 and 5.35 GHz
     - at least 5
     - 13.2
     - 14.9
     - 17.8
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Conversion gain, Q
     - every corner, 5.15, 5.25 and 5.35 GHz
     - at least 5
     - 13.2
     - 14.9
     - 17.79
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - DSB noise figure, 1 to 20 MHz IF (estimate)
     - every corner, 5.15, 5.25 and 5.35 GHz
     - at most 7
     - 3.11
     - 3.491
     - 3.988
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - DSB noise figure, 100 kHz IF (estimate)
     - every corner, 5.15, 5.25 and 5.35 GHz
     - at most 10 (stretch)
     - 3.11
     - 3.491
     - 3.988
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input reflection S11, 5.15 to 5.35 GHz
     - every corner
     - at most -7
     - -15.08
     - -11.74
     - -10.45
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input 1 dB compression point, band centre
     - every corner
     - at least -21
     - -19.55
     - -13.07
     - -9.784
     - dBm
     - extracted core, run of 2026-12-26 15:42 UTC
   * - LO leakage at the RF input
     - tt, 20 mismatch samples
     - at most -50
     - -120.1
     - -101.1
     - -94.64
     - dBm
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Supply current, LO buffers included
     - tt, 5.15, 5.25 and 5.35 GHz
     - at most 20
     - 10.78
     - 10.83
     - 10.89
     - mA
     - extracted core, run of 2026-12-26 15:42 UTC
   * - LNA mu factor, 0.1 to 20 GHz
     - every corner
     - at least 1.0
     - 1.08
     - 1.119
     - 1.196
     -
     - extracted core, run of 2026-12-26 15:42 UTC
   * - lo_amp loop phase margin
     - every corner
     - at least 45
     - 84.61
     - 89.78
     - 130.2
     - deg
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Start-up from a supply ramp
     - every corner
     - at most 1000
     - 199.8
     - 220.7
     - 262.7
     - ns
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input IIP3
     - every corner
     - at least -12
     - -10.53
     - -5.324
     - -2.606
     - dBm
     - model, run of 2026-12-26 15:42 UTC
   * - Conversion gain, model against transistors
     - every corner
     - at most 1.0
     - 0.06678
     - 0.06678
     - 0.3532
     - dB
     - model, run of 2026-12-26 15:42 UTC
   * - Common mode vcm at the end of start-up
     - every corner
     - 0.2 to 0.4
     - 0.2638
     - 0.2985
     - 0.3323
     - V
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Operating point without the transient fallback
     - every corner
     - at least 1
     - 1
     - 1
     - 1
     -
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Conversion gain, I, LO 3 dB weak, band centre
     - every corner, 5.25 GHz, LO EMF 0.633 V
     - at least 5
     - 13.21
     - 14.93
     - 18.36
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Image rejection under mismatch, band centre, centre trim code
     - tt, 5.25 GHz, 8 mismatch samples
     - at least 30
     - 27.04
     - 38.83
     - 47.42
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Image rejection under mismatch after the trim search
     - tt, 5.25 GHz, 8 mismatch samples
     - at least 40
     - 47.42
     - 51.06
     - 55.19
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - I/Q phase trim reach either side of code 32
     - ss_cold, 5.25 GHz, LO EMF 0.633 V
     - at least 12
     - 16.75
     -
     - 16.75
     - deg
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input IIP3 at ss_cold
     - ss_cold
     - at least -12
     - -10.53
     -
     - -10.53
     - dBm
     - model, run of 2026-12-26 15:42 UTC
   * - Highest voltage between transistor terminals, trim banks and LO chains
     - every corner, LO EMF 0.894 and 1.263 V
     - at most 1.6
     - 1.231
     - 1.365
     - 1.437
     - V
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Supply current in sleep, reference included
     - every corner
     - at most 5
     - 0.0003226
     - 0.02408
     - 0.03014
     - uA
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Supply current in sleep at 85 C
     - ff_cold, 85 C
     - at most 5
     - 1.573
     -
     - 1.573
     - uA
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Highest quad gate in sleep
     - every corner
     - at most 0.1
     - 0.0002909
     - 0.0003175
     - 0.0003814
     - V
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Highest voltage between transistor terminals in sleep, LO running
     - every corner, LO EMF 0.894 and 1.263 V
     - at most 1.6
     - 1.202
     - 1.336
     - 1.423
     - V
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Wake from sleep
     - tt and ss_cold
     - at most 500
     - 203.9
     - 203.9
     - 228.6
     - ns
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Gain step, high minus low gain, band centre
     - every corner, 5.25 GHz
     - 12 to 20
     - 14.84
     - 15.63
     - 16.8
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC
   * - I/Q phase in low gain, band centre
     - every corner, 5.25 GHz
     - 80 to 100
     - 89.9
     - 89.9
     - 90
     - deg
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input 1 dB compression point in low gain
     - ss_hot, 5.25 GHz
     - at least -12
     - -4.606
     -
     - -4.606
     - dBm
     - extracted core, run of 2026-12-26 15:42 UTC
   * - Input reflection S11 in low gain
     - every corner, low gain
     - at most -7
     - -14.65
     - -11.42
     - -10.18
     - dB
     - extracted core, run of 2026-12-26 15:42 UTC

.. end of the generated table

The image rejection row above judges 8 fixed samples. The LO chain was chosen
on their draws before the sleep devices and the input stage's header, which drew
them anew, and three of them now miss the row (out of reach, listed in
``signoff/pending``). The I/Q balance
over mismatch is characterised on 64 samples of a seed written down before its
run and used for no design choice:

.. list-table::
   :header-rows: 1
   :widths: 34 30 10 10 16

   * - Parameter
     - Conditions
     - Target
     - Value
     - Source
   * - RMS I/Q phase error about 90 deg
     - tt, 5.25 GHz, 64 samples of seed 2712
     -
     - 2.35 deg
     - extracted core, ``make skew SEED=2712 SAMPLES=64`` on the circuits of
       commit 13b80b4 and its conversion deck
   * - One-sided 95 % upper bound of that RMS
     - the same
     - at most 1.2 deg
     - 2.76 deg
     - the same; out of reach, listed in ``signoff/pending``
   * - Image rejection at three times the bound, equal gains
     - 8.3 deg
     - at least 30 dB
     - 22.8 dB
     - computed from the bound
   * - Least image rejection of the 64 samples
     - tt, 5.25 GHz
     -
     - 26.8 dB, 8 samples under 30 dB
     - the same run

Noise figure
------------

ngspice has no periodic noise analysis, so the noise figure is an estimate from
``.noise`` with the quads held in one switching state. The testbench pulls each
``lo_driver`` input to a rail through 50 ohm, so that the gate0 and gate90
switch pairs are on and the gate180 and gate270 pairs are off, driven through
the real LO chain. It fails unless the on gates are within 50 mV of vdd and the
off gates within 50 mV of vss. The DSB noise factor is then taken as

.. code-block:: text

   F = (pi^2 / 8) F_rf + N_bb / (2 k T0 R_s G_c^2)

with R_s = 100 ohm and T0 = 290 K. F_rf is the noise factor at the quad input
from the per-device ``.noise`` contributions of everything but the switches and
the baseband loads, at RF points 0.1, 1, 5, 10 and 20 MHz either side of the LO.
N_bb is 2 x 4kT R_on of the two on switches at the corner temperature, with R_on
from a 1 kHz AC run in the held state. G_c is the conversion gain read from a
switching transient at a 20 MHz IF. The pi^2/8 term folds the RF noise of both
sidebands through the square-wave LO. The testbench also checks its own source
term at every point, within 2 % of 2 x 4kT0 x 50 ohm x abs(H)^2.

The held state limits what the estimate covers. The quad input is loaded by one
held pair of switches instead of the time-varying load of a running LO, and the
LNA and tank see that load. The estimate leaves out the IF noise of the quad
bias resistors and of the baseband bleeds, which adds about 0.06 dB at tt by
hand. The following were not simulated:

- a periodic (or harmonic-balance) noise analysis of the switching front end,
- flicker noise at IF from the LO buffers, which reaches the baseband through
  the switching instants of the quads,
- a switching transient with seeded noise sources that checks the estimate,
  which is still open in ``signoff/pending``.

I/Q phase trim
--------------

A bank of switched MIMs on each antiphase pair of LO ports delays that pair's
LO fundamental with the 50 ohm LO source. The Q bank follows the code on
trim0 .. trim5 and the I bank its complement plus a fixed unit, so the I/Q phase
rises with the code and code 32 loads all four ports alike. The system sets the
code once, at power-up or test, from a loopback tone. Step and reach scale with
the LO source impedance; the figures below hold for 50 ohm. They come from the
schematic of the LO chain and the banks with the extracted core, without
mismatch, at band centre: the ``trim_reach`` record at codes 32, 0 and 63 at the
four corners and both LO drives, each end read 40 ns after the code switched
(``make trim-sweep``, circuits of commit 13b80b4).

.. list-table::
   :header-rows: 1

   * - Corner
     - LO of each phase
     - I/Q phase at codes 0, 32 and 63
     - Reach down and up
   * - tt
     - 0 dBm
     - 59.2, 89.87 and 120.1 deg
     - 30.7 and 30.2 deg
   * - tt
     - 3 dB weak
     - 61.6, 90.04 and 117.7 deg
     - 28.4 and 27.6 deg
   * - ss_cold
     - 0 dBm
     - 60.6, 89.89 and 118.6 deg
     - 29.3 and 28.7 deg
   * - ss_cold
     - 3 dB weak
     - 72.9, 90.16 and 106.9 deg
     - 17.3 and 16.8 deg
   * - ss_hot
     - 0 dBm
     - 64.0, 90.00 and 115.3 deg
     - 26.0 and 25.3 deg
   * - ss_hot
     - 3 dB weak
     - 72.0, 90.19 and 107.7 deg
     - 18.2 and 17.5 deg
   * - ff_cold
     - 0 dBm
     - 60.5, 89.89 and 118.7 deg
     - 29.3 and 28.8 deg
   * - ff_cold
     - 3 dB weak
     - 59.7, 89.97 and 119.5 deg
     - 30.3 and 29.5 deg

The ``iq_trim_reach`` row holds the least of these, 16.8 deg at ss_cold with the
weak LO, to at least 12 deg. The step is about 1 deg a code at tt and 0.55 deg a
code at the slow corners with the weak LO. Its largest reading is 1.43 deg of
baseband phase into code 56 at tt with the LO at 0 dBm from the sweep's short
reading, and 1.27 deg from conversion records of codes 55 and 56 each from its
own operating point, over the 1.2 deg target, which is listed in
``signoff/pending``. Every step moves the phase the same way.

With the code found by a search at 27 C, under mismatch at tt and band centre:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Run
   * - Image rejection after the search, least of 32 samples of a seed that no
       design choice used
     - 46.8 dB (untrimmed 26.3 dB)
     - ``make skew TRIM=1 SEED=8803 SAMPLES=32``
   * - One-sided 95 % upper bound of the RMS residual I/Q phase error
     - 0.36 deg (RMS 0.29 deg)
     - the same
   * - Image rejection with the code found at 27 C kept at -20 C and 85 C, least
       of the image_rejection row's 8 samples
     - 49.0 dB at -20 C, 46.1 dB at 85 C (47.4 dB at 27 C)
     - ``make trim-drift``

.. figure:: datasheet/trim.png

   Quad gate I/Q skew at the LO against the trim code, four corners, LO at 0 dBm
   (solid, lo_emf 0.894) and each phase 3 dB weak (dashed, 0.633); ``make
   trim-sweep`` on the circuits of commit 13b80b4, schematic LO chain and banks
   with the extracted core, no mismatch. The baseband I/Q phase follows the gate
   skew by 0.7 to 1.7 times, the ratio of the two moves between codes 0 and 63
   (design notes, I/Q phase trim). Drawn by ``make doc/datasheet/trim.png``.

A search once at power-up or test therefore holds the image rejection over the
temperature range. Both runs come from the schematic of the LO chain and banks
with the extracted core (circuits of commit 8d7d95e).

Characteristic curves
---------------------

The curves are drawn by ``make datasheet``, which runs each sweep with
``signoff sim``, keeps its records in ``build/datasheet`` and draws the plots
with gnuplot. Each caption names the run that made the plot and the netlists it
simulated. The plots below were drawn on the circuits and benches of commit
f44fe4a, with the modes in place (receive and high gain), before the I/Q phase
trim and the LO chain's input stage header, and were not drawn again since.

.. figure:: datasheet/gain.png

   Conversion gain of I (solid) and Q (dashed) at -40 dBm and a 20 MHz IF,
   against RF frequency. Q lies on I within 0.01 dB, and the dotted lines mark
   the band edges. From |gain run|.

.. figure:: datasheet/noise.png

   DSB noise figure estimate against IF at 5.25 GHz, the noise factors of the
   two sidebands averaged at each IF. The estimate has no flicker noise from
   the LO buffers, so it stays flat down to 100 kHz. From |noise run|.

.. figure:: datasheet/s11.png

   Input reflection against 100 ohm differential with the quads held, across
   the band. From |s11 run|.

.. figure:: datasheet/compression.png

   Differential I output amplitude against available input power at 5.25 GHz
   and a 20 MHz IF, one stepped record for each corner, with the input 1 dB
   compression point of each. From |compression run|.

.. figure:: datasheet/two_tone.png

   Two tones 5 and 6 MHz above the LO at band centre on the model at tt: the
   lower tone and the lower third-order product at the I output, their lines
   of slope 1 and 3 extended to the IIP3, and the transistors' compression
   steps at tt for comparison. The model's parameters come from block runs on
   the extracted core at tt (see Model of the front end, Parameters). From |two_tone run|.

Layout
------

``lna_core`` and ``mixer_quad`` are drawn in Magic from the kit's NMOS
generator. The pictures show the drawn layout, written to
``build/layout/CELL.gds`` by ``make layout`` and drawn by ``make pictures``. The
testbenches above simulate the netlists extracted from these layouts.

.. figure:: lna_core.png

   Drawn layout of ``lna_core`` from ``layout/lna_core.tcl``, pictured by
   ``make pictures``. M1p and M1n are eight two-finger units a side,
   interdigitated in common centroid with end dummies, each cascode sits beside
   its own input device, and a substrate ring surrounds each group.

.. figure:: mixer_quad.png

   Drawn layout of ``mixer_quad`` from ``layout/mixer_quad.tcl``, pictured by
   ``make pictures``. The four switches form a 2 x 2 array,
   mirror-symmetric about both axes, with the LO lines crossing once in the
   centre and a substrate ring around the array.

Regenerating the datasheet
--------------------------

``make datasheet-table`` rewrites the table of electrical characteristics from
``build/signoff/frontend/spec/values.csv``, which a whole ``signoff run
signoff/frontend.toml`` leaves. It fails when the file is missing or when a row
of the specification has no value, unless the row is listed in
``signoff/pending``. ``make datasheet`` rewrites the table, runs the sweeps
whose inputs changed and draws every plot. ``DATASHEET_CORES`` sets the cores
of each ``signoff sim`` call (3 by default), and ``make -j3 datasheet`` runs up
to three sweeps at a time. The model sweep runs last, after every other plot,
so that a missing model bench stops ``make`` with every transistor plot drawn.

For the plots above the five sweeps ran three at a time with 3 cores each, on
the project's 8-core machine. From empty records they took 23 min 1 s on the
wall and 93 CPU minutes (user and system). The conversion sweep (21 runs) and
the compression sweep (three runs) are most of it. Drawing the table and the
plots takes under a second.

.. generated by scripts/datasheet.tcl as make datasheet draws each plot, do not edit by hand
.. |noise run| replace:: ``signoff sim`` of the noise bench at tt, ss_hot and ff_cold, finished 2026-12-25 16:36 UTC at commit f44fe4a, with lna_core and mixer_quad extracted and coil, gain_step, lna_bias, lo_amp and lo_driver from their schematics (``make datasheet``)
.. |s11 run| replace:: ``signoff sim`` of the match bench at tt, ss_cold, ss_hot and ff_cold, finished 2026-12-25 16:36 UTC at commit f44fe4a, with lna_core and mixer_quad extracted and coil, gain_step, lna_bias, lo_amp and lo_driver from their schematics (``make datasheet``)
.. |gain run| replace:: ``signoff sim`` of the conversion bench at tt, ss_hot and ff_cold, finished 2026-12-25 16:35 UTC at commit f44fe4a, with lna_core and mixer_quad extracted and coil, gain_step, lna_bias, lo_amp and lo_driver from their schematics (``make datasheet``)
.. |compression run| replace:: ``signoff sim`` of the compression bench at tt, ss_cold and ff_cold, finished 2026-12-25 16:41 UTC at commit f44fe4a, with lna_core and mixer_quad extracted and coil, gain_step, lna_bias, lo_amp and lo_driver from their schematics (``make datasheet``)
.. |two_tone run| replace:: ``signoff sim`` of the model bench at tt, finished 2026-12-25 16:45 UTC at commit f44fe4a, on the model, and ``signoff sim`` of the compression bench at tt, ss_cold and ff_cold, finished 2026-12-25 16:41 UTC at commit f44fe4a, with lna_core and mixer_quad extracted and coil, gain_step, lna_bias, lo_amp and lo_driver from their schematics (``make datasheet``)
.. end of the generated captions

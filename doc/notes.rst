Design notes
============

Failures met while the first cut was designed, each with its cause and fix.

Gate resistance of the input pair
---------------------------------

A single ``sg13_lv_nmos`` of 100 um in 20 fingers showed about 42 ohm of real
input impedance at 5.25 GHz, and the same 40 ohm at 60 and 300 fingers. The
kit's RF model adds a fixed ``rgo`` of 40 ohm to each instance whatever ``ng``
is, while an extracted core is simulated finger by finger with far less. Written
as one device per transistor, the LNA read an F_rf of 4.1 dB and a gain of
15.4 dB at tt in its block bench. The input pair and the cascodes are now eight
copies through the kit device's own ``m``, which brings the gate resistance near
6 ohm. The copies share one mismatch draw, which the leakage row must be read
with. The drawn core will carry the fingers themselves.

Source temperature in ``.noise``
--------------------------------

ngspice-45 adds TNOM (27 C) to a resistor's instance ``temp`` when it computes
noise, so ``temp=16.85`` gave a 317 K source and an F_rf about 0.2 dB low. A bare
50 ohm resistor with ``temp=16.85`` read 9.36e-10 V/rtHz of open-circuit noise
against 8.95e-10 for 290 K. The source resistors now carry ``temp=-10.15``, which
ngspice takes as 290 K. The noise bench checks the source term at every noise
point: the ``rsp`` and ``rsn`` contributions at the quad input must lie within
2 % of 2 x 4kT0 x 50 ohm x |H|^2, with |H| from the input-referred noise, or the
bench fails. It prints the worst ratio as ``source_ratio`` (1.0000 at tt on the
schematic). With the fixture's source resistors set back to ``temp=16.85`` the
noise bench at tt and 5.25 GHz stopped with a source term of 1.0931, and gave no
noise figure.

Quad load lighter than planned
------------------------------

The plan takes the two quads as a shunt of 0.84 R_on per side. With the 20 ps LO
edges of the bench the quad block bench reads 1.2 R_on (181 ohm at tt, 354 ohm at
ss_hot), and 0.87 R_on with 2 ps edges, because the switches are only partly on
during each edge. The tank was sized against the measured shunt: Ld is 2.5 nH
instead of about 1 nH, so the coil's own loss stays small beside the quads.

LO driver duty at ss_cold
-------------------------

With a 16 um pmos in the last driver stage the duty at the quad gates ran about
2 % high at ss_cold. The pmos was cut to 14 um, which holds the duty between
49.8 and 50.5 % at every corner and band point. The duty moves about 1 % for each
micrometre of that pmos, so it must be checked again when the quad or the gate
route changes.

Compression at the slow corners
-------------------------------

With the tank loaded only by the quads, the conversion gain in a whole
``signoff run`` on the schematic ran from 15.6 dB (ff_cold) to 23.3 dB (ss_cold), because R_on doubles between the fast and the
slow corners. The larger swing on the quad nodes at the slow corners brought the
input P1dB at ss_hot to about -21 dBm once the record was read correctly (see
below), against a worst-corner floor of -19 dBm in the budget. A 240 ohm rppd
across each tank takes 3 to 6 dB of gain, most at the slow corners. The input
P1dB is now -17.7 dBm at its worst corner (ss_cold) and the conversion gain 12.4
to 18.2 dB, again from a whole ``signoff run`` on the schematic.

First step of the compression record
------------------------------------

The first version of the compression bench started its -40 dBm window 10 ns after
the operating point. Its gain read 1 to 2 dB below the next step, because the
receiver had not settled, and that low reference made the compression point look
better than it was. The record now holds the -40 dBm tone for 100 ns before the
first window, and the first step agrees with the conversion bench within 0.1 dB
at ff_cold (both on the schematic).

Operating point of the whole front end
--------------------------------------

With the LO sources at their initial levels every LO buffer sits at its own trip
point, so the operating point is a chain of high-gain inverters. ngspice's gmin
and source stepping do not converge there, and the conversion, noise,
compression and leakage benches start from the operating point that ngspice finds
by its transient fallback. The conversion, noise and compression benches let the
receiver settle for 50 to 100 ns with the LO running before they measure, and the
leakage bench reads its LO tone after 4 ns, which is 21 LO periods. No part of
the front end holds state, so the point that a run starts from does not matter
beyond that time. The
match and stability benches hold the drivers at the rails and converge directly.

Cost of the start-up record
---------------------------

The plan priced the startup bench at 240 s of CPU a run. Its 800 ns record takes
480 s at tt on the schematic, because the whole receiver is simulated through the
supply ramp. The record is kept at 800 ns so that a start-up of up to about 750 ns
can still be shown against the 1000 ns row. A whole ``signoff run`` of the
schematic took 16 minutes on 8 cores (94 CPU minutes).

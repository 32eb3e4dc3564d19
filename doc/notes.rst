Design notes
============

Failures met while the front end was designed and drawn, each with its cause and
fix.

Gate resistance of the input pair
---------------------------------

A single ``sg13_lv_nmos`` of 100 um in 20 fingers showed about 42 ohm of real
input impedance at 5.25 GHz, and the same 40 ohm at 60 and 300 fingers. The
kit's RF model adds a fixed ``rgo`` of 40 ohm to each instance whatever ``ng``
is, while an extracted core is simulated finger by finger with far less. Written
as one device per transistor, the LNA read an F_rf of 4.1 dB and a gain of
15.4 dB at tt in its block bench. The input pair and the cascodes are now eight
copies through the kit device's own ``m``, which brings the gate resistance near
6 ohm. The drawn core carries the fingers themselves (see the cost of the
extracted core below), and the schematic now writes them as ``ng=1`` devices
with ``m``, which is how the extraction gives them back.

Source temperature in ``.noise``
--------------------------------

ngspice-45 adds TNOM (27 C) to a resistor's instance ``temp`` when it computes
noise, so ``temp=16.85`` gave a 317 K source and an F_rf about 0.2 dB low. A bare
50 ohm resistor with ``temp=16.85`` read 9.36e-10 V/rtHz of open-circuit noise
against 8.95e-10 for 290 K. The source resistors now carry ``temp=-10.15``, which
ngspice takes as 290 K. The noise bench checks the source term at every noise
point: the ``rsp`` and ``rsn`` contributions at the quad input must lie within
2 % of ``2 x 4kT0 x 50 ohm x |H|^2``, with ``|H|`` from the input-referred noise, or the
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
P1dB was then -17.7 dBm at its worst corner (ss_cold) and the conversion gain 12.4
to 18.2 dB, again from a whole ``signoff run`` on the schematic before the core
was drawn. The resistor was cut again after the layout (see below).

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

With the LO idle, each ``lo_amp`` rests at its own trip point, and the first
``lo_driver`` stage, with the same pmos to nmos ratio, rests within a few
millivolts of its own. The stages after it rail, and every driver output settles
low (below 3 uV at all four corners). All eight switches are then off, and the
baseband outputs, which reach the rest of the circuit only through the switches,
were held by nothing but leakage. Newton iteration cannot settle such a node. At
tt and ss_cold gmin and source stepping failed and ngspice fell back to its
transient operating point. At ss_hot and ff_cold the point converged with the
baseband outputs 51 and 154 mV away from vcm.

The cause was found by changing one thing at a time in the operating point of the
conversion deck at tt:

.. list-table::
   :header-rows: 1

   * - Change
     - Operating point
   * - none
     - transient fallback
   * - LO sources at 0 V instead of their low level
     - transient fallback
   * - lo_driver inputs held at the rails through ``rhold`` (switches on)
     - converges
   * - ideal 1 Gohm from each baseband output to vcm, LO chains left at their trip points
     - converges
   * - first driver stage pmos 16 um instead of 8 um, trip 36 mV above the lo_amp's
     - converges, gates rest high

The inverter chains at their trip points and the resistors' thermal nodes are
therefore not the cause, and the LO sources' levels do not reach the DC point
through the coupling capacitors. A fix inside the LO chain was tried and dropped.
Skewing the first driver stage decides the resting state, but the ``lo_amp``
output crosses that stage's trip slowly, and the duty at the quad gates moves by
0.3 to 0.5 % per millivolt of skew. In the LO block bench a 2/10 um first stage
(45 mV of skew at tt) gave 71 % duty at tt and no full edge at ss_cold and
ss_hot. The skew that the duty allows, a few millivolts, is no more than the trip
mismatch between the two inverters (about 5 mV, one sigma, from the kit's
mismatch parameters).

The front end now carries a bleed of about 1 Mohm (``rhigh``, w = 0.5 um,
l = 310 um) from each baseband output to vcm, at the top level. The baseband
outputs sit at vcm anyway, so no DC current flows, and the conversion gain moves
by less than 0.01 dB (see below). No nodeset is needed, and an integrator's top
level finds the same point. The noise estimate leaves the bleeds' IF noise out.
By hand, each bleed's noise current (0.13 pA/rtHz at 27 C) flows into about
5 kohm to vcm through the on switches and Rb, about 0.9 nV/rtHz across a
differential output against 2.2 nV/rtHz from the two on switches. That adds
about 16 % to the switch term and about 0.06 dB to the estimate at tt.

The operating point is checked by the ``op`` bench and its own row
(``operating_point``), whose script reads the run log and prints ``op_direct = 0``
where ngspice reports a failed stepping or its transient fallback. From
``signoff sim signoff/frontend.toml op`` on the schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
     - Baseband offset from vcm, after
     - Driver output, after
   * - tt
     - transient fallback
     - gmin stepping
     - 0.2 uV
     - 0.6 uV
   * - ss_cold
     - transient fallback
     - gmin stepping
     - 0.03 uV
     - 0.002 uV
   * - ss_hot
     - converges, outputs 51 mV off
     - gmin stepping
     - 0.4 uV
     - 0.4 uV
   * - ff_cold
     - converges, outputs 154 mV off
     - gmin stepping
     - 0.7 uV
     - 2.6 uV

Plain Newton from zero still does not converge, with or without the bleed, and
ngspice's dynamic gmin stepping completes at every corner, as it always did in
the match and stability benches. The reason is the diode-connected mirror device
fed from the ideal 100 uA reference of the benches. With the device and its
reference replaced by a resistor, Newton converged at once at tt.

The conversion figures moved because the old runs started from the wrong point.
From ``signoff sim signoff/frontend.toml conversion --corner tt --at frf=5.25e9``
on the schematic:

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
     - After, baseband outputs started at the old point
   * - gain_i_db
     - 14.94
     - 15.13
     - 14.94
   * - gain_q_db
     - 14.87
     - 15.14
     - 14.87
   * - iq_phase_deg
     - 89.61
     - 90.01
     - 89.61
   * - idd_ma
     - 10.40
     - 10.39
     - 10.40
   * - floor_db
     - -36.3
     - -65.8
     - -36.3

The last column is the new circuit with ``.ic`` holding the baseband outputs at
the 0.20 V that the transient fallback had left them at, run in plain ngspice from
the same deck. It gives the old figures to the last digit, so the bleed itself
changes nothing. The old outputs started 100 mV below vcm and were still settling
through Rb in the window that starts 50 ns into the record, which raised the
floor by 30 dB and read the gain 0.2 to 0.26 dB low. Earlier figures of the
benches that start switching from the operating point (conversion, noise,
compression, leakage) came from that start and should be read with it. After
the change, again with ``signoff sim`` on the schematic, the noise estimate at tt
and 5.25 GHz reads 3.78 dB (G_c 15.0 dB), and the LO leakage -88.2 dBm at its
worst of the 20 mismatch samples (sample 4), and every sample's operating point
converged without the fallback.

Cost of the start-up record
---------------------------

The plan priced the startup bench at 240 s of CPU a run. Its first 800 ns record
took 480 s at tt on the schematic, because the whole receiver is simulated
through the supply ramp. On the extracted core a 500 ns record took 737 s at tt,
and one at ss_hot ran out of memory while eight runs shared the machine, because
ngspice kept every node of the extracted netlist. The transient benches now save
only the nodes that their scripts read. The record is 400 ns (544 s at ss_cold),
which leaves about 120 ns of settled record after the slowest start-up (about
275 ns at ss_cold and ss_hot). A start-up that took longer than the record
would fail the bench, not pass it.

Cost of the extracted core
--------------------------

signoff simulates each RF finger of an extracted netlist as a device of its own.
The core was therefore drawn and extracted before its sizing was fixed, and a
30 ns slice of the conversion bench at tt was timed on it against the schematic
(ngspice's own analysis time, on a shared machine, so within about 15 %):

.. list-table::
   :header-rows: 1

   * - Netlist of the core
     - RF devices
     - CPU of the slice
   * - schematic, 48 input and 64 cascode fingers of 2 um a side
     - 4
     - 15.9 s
   * - extracted, 12 input and 16 cascode fingers of 8 um a side
     - 56
     - 62.0 s
   * - extracted, 8 input fingers of 9 um and 8 cascode fingers of 16 um a side
     - 32
     - 43.4 s

Each extracted finger costs about 0.7 s of the slice, so the first sizing drawn
finger for finger would have cost about eleven times the schematic. At a factor
of 4.2 the start-up run would have passed signoff's 30-minute limit for one run,
so the cascodes went to 16 um fingers, where their gate resistance sits at an AC
ground. The input pair's 9 um fingers give 10.9 ohm of series gate resistance and
68.5 fF a side at 5.25 GHz, against 7.1 ohm and 124 fF for the first sizing, and
F_rf in the LNA block bench at tt still fell from 2.50 dB (first sizing,
schematic) to 2.09 dB (extracted, with the gate-source MIMs of the next section
at 96 fF).

Supply current of wide fingers
------------------------------

With 96 um of 8 um fingers the LNA drew 7.8 mA instead of 5.9 mA from the same
100 uA reference, because a wide finger carries about 30 % more current per
micrometre than the mirror's 1.6 um fingers. The input pair was cut to 72 um
(8 fingers of 9 um), which draws 6.2 mA at tt and keeps 0.41 V across M1 at
ss_cold. A longer channel makes it worse (11.8 mA at L = 0.18 um).

Input match on the extracted core
---------------------------------

The first extraction of the smaller pair read an S11 of -1.9 dB. The kit's
``pre_layout=1`` default adds estimated overlap and fringe capacitance, about half
the gate capacitance (101 against 68.5 fF for 8 fingers of 9 um), which the
extracted devices do not carry, and the schematic had been matched with it. The
schematic core now sets ``pre_layout=0`` like the extraction, and a gate-source
MIM on each side brings the input resonance back into the band. Whether silicon
carries the pre-layout estimate is not settled, so the MIM (80 fF, 7.3 um square)
centres the match between the two: from ``signoff sim signoff/frontend.toml
match``, the worst S11 over the four corners is -10.5 dB (ff_cold) on the
extracted core and -11.1 dB (ss_cold) on the schematic with ``pre_layout=1``. A
96 fF MIM gave -14.7 dB extracted and only -8.5 dB with the estimate.

Compression after the layout
----------------------------

With the drawn core and the corrected operating point, the first whole
``signoff run`` on the extracted core read a conversion gain of 19.0 to 19.3 dB
at ss_cold and an input P1dB of -20.15 dBm there, inside the -21 dBm row by only
0.85 dB and below the budget's -19 dBm floor. The smaller input pair and its new
match had raised the gain by about 1 dB at every corner. The resistor across each
tank was cut from 240 ohm (l = 1.6 um) to 177 ohm (l = 1.1 um), which trades
gain for swing on the quad nodes about one for one. From ``signoff sim`` on the
extracted core, with the compression record of that time (20 MHz IF, 580 ns):

.. list-table::
   :header-rows: 1

   * - Tank resistor
     - P1dB at ss_cold
     - Gain at ff_cold, 5.35 GHz
     - Gain at ss_hot, 5.35 GHz
   * - 240 ohm (l = 1.6 um)
     - -20.15 dBm
     - 13.27 dB
     - 17.75 dB
   * - l = 1.3 um
     - -19.39 dBm
     - 12.75 dB
     - 16.99 dB
   * - 177 ohm (l = 1.1 um)
     - -18.63 dBm
     - 12.30 dB
     - 16.33 dB

A shorter compression record was tried to save CPU time: a 40 MHz IF with 50 ns
of settling and eight 35 ns steps (330 ns). At ss_cold on the extracted core with
the 177 ohm resistors it read -19.55 dBm against -18.63 dBm from the 580 ns
record, and took 582 s of CPU. The cause was not traced. The likeliest one is
settling: each power step can move the quad nodes' DC level, which settles
through Rb with a time constant of about 40 ns, longer than the shorter steps. The 580 ns record
was kept. Fixed-power records at ss_cold later showed that the stepped record
reads the 1 dB point correctly (see Stepped and fixed-power compression below);
the 40 MHz record was the one in error.

Schematic against the extracted core
------------------------------------

The same benches at tt and 5.25 GHz on the final design, once with ``lna_core``
and ``mixer_quad`` extracted (as signed off) and once with their schematics
(``signoff sim signoff/frontend.toml BENCH --corner tt --at frf=5.25e9``, with
and without ``--schematic``). The other blocks are schematics with estimated
wire loads in both.

.. list-table::
   :header-rows: 1

   * - Figure
     - Schematic
     - Extracted core
     - Difference
   * - conversion gain, I
     - 14.32 dB
     - 14.43 dB
     - +0.11 dB
   * - LNA gain in place
     - 16.76 dB
     - 16.84 dB
     - +0.08 dB
   * - noise estimate, 1 to 20 MHz IF
     - 3.55 dB
     - 3.52 dB
     - -0.03 dB
   * - S11, worst over the band (at 5.15 GHz in both)
     - -10.36 dB
     - -11.73 dB
     - -1.37 dB
   * - least mu factor, 0.1 to 20 GHz
     - 1.119
     - 1.119
     - 0
   * - LO leakage, worst of 20 samples
     - -94.7 dBm
     - -93.8 dBm
     - +0.9 dB

Two differences pass 0.5 dB. S11 sits near the minimum of a resonance, so small
changes of the input network move it by decibels. The extracted fingers carry
less gate resistance and more gate capacitance than the schematic's devices, and
the extraction adds 5 fF on each gate line and 15 fF on each source track, all
of which move the input's resonance and real part. These were not separated by
a run of their own. The leakage comes from mismatch. In the schematic the eight
copies of each core device share one draw through ``m``, while the extracted core
draws each of its 32 fingers and each switch apart, so the two runs sample
different mismatch, and a 0.9 dB change of the worst of 20 samples is within
their spread (4.5 dB standard deviation in both). The least mu factor lies at
the 100 MHz end of the sweep, where the core's wiring does not reach, and is
1.079 at ff_cold on the extracted core, above the 1.05 at which the circuit
would need more stability margin.

Drawing with the kit's generator
--------------------------------

``sg13g2::sg13_lv_nmos_draw`` draws at the origin whatever the box, and moving a
device afterwards with a selection also caught parts of its neighbours. Each
device is now drawn into a cell of its own and placed with ``getcell``, then
flattened. The kit's deck then found two area and notch faults. In
``lna_core`` the unused gate contact pad at one end of each unit stood alone
below Metal1's minimum area (M1.d, 24 errors), so both pads of every unit are
strapped. In ``mixer_quad`` the LO straps stopped partway along a gate contact
row, whose Metal2 is notched between the vias (M2.b), so the straps now cover
the whole row. Saving the cell under a path also renamed it, so the layout
scripts save from inside ``build/layout``.

Breakpoints of the delayed LO sources
-------------------------------------

The fixture first drew lo180 and lo270 as copies of lo0 and lo90 delayed by half
a period. Their edges coincide with those of lo0 and lo90, but ngspice computes
each source's breakpoints apart, and after about 5000 LO periods two of them
stood about 1e-22 s apart. A 1 us record of the model stopped at 954 ns with a
time step of 2.5e-24 s ("trouble with node vdd#branch"), while the transistor
benches, at 540 ns or less, had not reached that point. lo180 and lo270 are now
lo0 and lo90 with their levels exchanged and the same delays. The waveforms are
the same after the first 20 ps edge, and the 1 us record runs to its end.

Gate level of the model
-----------------------

The first fit took the model's gate high level as the median of the driver's
gate over its high phase. The model's conversion gain then read 0.87 dB above
the transistors at tt and 0.75 dB at ff_cold, and its IIP3 came within 0.6 dB of
the row at ss_cold. The driver's gate rises up to 90 mV above the supply after
each rising edge, and a switch's conductance grows with that overdrive, so the
real switches carried 8 to 27 % more mean conductance over an LO period than the
model's. The model's gate level is now the one that gives the same mean
conductance, which brings the gain error to 0.14 dB at tt and 0.46 dB at
ss_cold, and the least IIP3 to -9.8 dBm (``signoff sim`` of the model bench at
the four corners, extracted core). The fit itself is described in Model of the front end, Parameters.

CPU time with the model
-----------------------

The model bench costs 319 s of CPU at tt on the extracted core, most of it the
130 ns transistor reference (about 200 s), and its fault runs it again at
every corner. Before the model, CI took 189 to 198 CPU minutes of its 200. The
records were shortened where a run showed that the figure stays:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figure before and after, extracted core
   * - conversion
     - reads one 50 ns window after 30 ns instead of 50 ns, 80 ns record
     - gain_i 17.731 and 17.734 dB at ss_cold, 14.430 and 14.436 dB at tt
   * - compression
     - 40 ns of settling instead of 60 ns, the -24 dBm step left out, 460 ns
     - P1dB -18.615 and -18.612 dBm at ss_cold, -8.494 and -8.509 dBm at ff_cold
   * - start-up
     - 350 ns record instead of 400 ns
     - 273 and 265 ns at ss_cold, with the fixture's new LO sources
   * - compression, start-up, noise
     - reltol 3e-4 in the deck instead of 1e-4
     - P1dB -18.612 and -18.610 dBm at ss_cold, -8.509 and -8.421 dBm at ff_cold;
       start-up 265.2 ns both; noise estimate 3.094 and 3.097 dB at ss_cold

The same looser tolerance in the conversion bench moved gain_i by 0.05 dB at
ss_cold, so the conversion bench and the model bench's transistor reference keep
1e-4. A 25 MHz IF in the compression record read P1dB 0.3 dB lower at ss_cold
and was not taken, and neither was a 40 MHz tone for the noise bench's G_c,
which read 0.7 dB lower at ss_cold.

LO drive margin
---------------

With each LO phase 3 dB below 0 dBm (``lo_emf`` = 0.633 V), the front end as
first built stopped converting at ss_cold: ``signoff sim signoff/frontend.toml
conversion --corner ss_cold --at frf=5.25e9 --at lo_emf=0.633`` on the extracted
core read -71.0 dB to I and -49.4 dB to Q, with 7.10 mA of supply current. The
chain was one self-biased inverter (``lo_amp``) and three DC-coupled inverters
(``lo_driver``). A self-biased inverter at ss_cold sits near threshold: in an
LO-only bench (a working deck, not kept) it carried 7.6 uA and had a small-signal gain of 0.60 at 5.23 GHz
into a load of its own size (1.10 at tt). Each DC-coupled stage then passed on
the trip-point offset of the one before it instead of regenerating it away, and
the quad gates stayed low.

The chain is now a class-A input stage and three inverters. The NMOS and the
PMOS of the input stage are coupled through separate 150 fF MIMs; the NMOS is
self-biased through its 12 kohm feedback resistor and the PMOS gate is biased
from a quarter-size replica, so the pair carries about 300 uA at every corner
and swings near the rails from a weak LO. The second and third stages are
coupled through MIMs and self-biased, each at its own trip point (see I/Q
balance under mismatch below), and only the gate driver is DC-coupled, so that
the noise bench can still hold the switches through it. A stage that re-centres
the input stage's output is essential: an LO-only bench without it still failed
at ss_cold. The figures of the mended chain are those of the lo_margin row in
the README's Results.

The coupled stages settle their bias in about 10 ns at ss_cold after the
operating point, where the LO source starts from one level: in an LO-only run of
the model's LO bench the gate swung only to 0.70 V at 6 ns, from 0.30 to 1.16 V at
10 ns, and fully at 20 ns.
The model's 6 ns LO record then found no gate level for the model at ss_cold, so
it is now 20 ns long, and the LO block bench (outside CI, not rerun) reads its window after 20 ns.

I/Q balance under mismatch
--------------------------

The conversion bench with 8 fixed-seed mismatch samples at tt and band centre,
before and after (``make skew``, which runs ``signoff sim ... conversion
--corner tt --at frf=5.25e9 --samples 8`` and then ``scripts/skew.tcl``; the
gate skew is the I pair's pulse centres against the Q pair's, crossing half the
supply, over the conversion window; extracted core):

.. list-table::
   :header-rows: 1

   * - Sample
     - Phase error before
     - Gate skew before
     - Image rejection before
     - Phase error after
     - Gate skew after
     - Image rejection after
   * - 1
     - -2.76 deg
     - -1.85 deg
     - 32.4 dB
     - 3.20 deg
     - 2.32 deg
     - 31.1 dB
   * - 2
     - 4.54 deg
     - 2.98 deg
     - 28.0 dB
     - -0.53 deg
     - 0.18 deg
     - 46.6 dB
   * - 3
     - 0.37 deg
     - 0.66 deg
     - 49.8 dB
     - 1.63 deg
     - 0.88 deg
     - 37.0 dB
   * - 4
     - -3.86 deg
     - -2.28 deg
     - 29.4 dB
     - 1.81 deg
     - 1.49 deg
     - 36.1 dB
   * - 5
     - -1.94 deg
     - -1.60 deg
     - 35.4 dB
     - -1.54 deg
     - -1.24 deg
     - 37.4 dB
   * - 6
     - -5.69 deg
     - -3.22 deg
     - 26.1 dB
     - -2.12 deg
     - -1.35 deg
     - 34.6 dB
   * - 7
     - -2.34 deg
     - -1.46 deg
     - 33.8 dB
     - 1.01 deg
     - 0.65 deg
     - 41.1 dB
   * - 8
     - 3.11 deg
     - 1.42 deg
     - 31.3 dB
     - 0.95 deg
     - 0.46 deg
     - 41.6 dB
   * - sigma
     - 3.49 deg
     - 2.12 deg
     -
     - 1.80 deg
     - 1.25 deg
     -

The phase error follows the gate skew with a least-squares slope of 1.63 before
and 1.41 after (residual sigma 0.57 and 0.42 deg). The rest most likely comes
from the I and Q switches that conduct together on the shared LNA output, which
was not traced further. The I and Q gains stay within 0.03 dB of each other in
every sample, so the phase sets the image rejection.

The skew came from the DC-coupled stages. Where a stage's input is the previous
stage's output, the difference of their trip points under mismatch shifts each
edge by that offset over the edge's slew rate, and the offsets add along the
chain. A stage coupled through a MIM and self-biased sits at its own trip point,
so only its delay mismatch remains. Attempts, in an LO-only bench of the four
chains into both quads (16 samples at tt, gate skew sigma; a working deck run
with ``signoff sim`` on the schematic LO chain and the extracted quads, not kept in
the project) and then in the front end (8 samples as above, conversion bench on
the extracted core; "front-end trace" is the same bench with the gate crossings
read over a 30 ns record):

.. list-table::
   :header-rows: 1

   * - Chain
     - LO-only gate skew sigma
     - Front end, least image rejection
   * - as first built
     - 2.08 deg
     - 26.1 dB
   * - class-A input, coupled second stage (3 um), DC-coupled third stage and driver (18 um PMOS)
     - 1.84 deg
     - not run
   * - the same with second and third stages doubled
     - 1.75 deg, 1.4 mA more
     - not run
   * - third stage coupled as well
     - 1.41 deg
     - 30.4 dB (second stage 4.5 um, 0.2 um long)
   * - every stage coupled, driver included
     - 1.61 deg: the driver's MIM slows the third stage
     - not run
   * - second stage 3 um, 0.26 um long; driver PMOS 18 or 14 um
     - 1.12 deg
     - 30.8 dB, but input P1dB -21.9 dBm at ss_cold (see below)
   * - second stage 4.5 um, 0.2 um long; driver PMOS 14 um (built)
     - 1.25 deg (front end, ``make skew``)
     - 31.1 dB

A third stage of 9 um read 1.10 deg in a front-end trace but swung only 0.22 to
0.84 V with the LO 3 dB weak at ss_cold, and was not taken. The image rejection
row holds in each of its 8 samples, but with 1.1 dB in the worst. The chain was
chosen on those 8 samples, whose phase sigma of 1.8 deg suggested that about one
part in twenty would fall under 30 dB. On samples that no choice used the sigma
is 2.8 deg and about one in six falls under 30 dB (I/Q balance on samples not
used for design, below, where the 25 % duty LO is tried as well).

The 14 um driver PMOS centres the gate duty at tt (49.8 %, crossing half the
supply); it reads 48.8 % at ff_cold and 52.7 % at ss_cold, where the 18 um one
read about 51 % at tt.

LO chain and the input compression
----------------------------------

With a second stage of 3 um and 0.26 um, the stepped compression record read an
input P1dB of -21.9 dBm at ss_cold, under the -21 dBm row, where the chain as
first built read -18.6 dBm. Fixed-power runs of ``compression_point`` at ss_cold
(``--at pin_dbm=-40,-20``) showed the gain drop at -20 dBm for each chain:

.. list-table::
   :header-rows: 1

   * - Chain
     - Gain at -40 dBm
     - Drop at -20 dBm
   * - as first built
     - 17.67 dB
     - 0.68 dB
   * - second stage 3 um, 0.26 um; driver PMOS 14 um
     - 18.22 dB
     - 1.32 dB
   * - the same, driver PMOS 12 um
     - 18.58 dB
     - 1.61 dB
   * - second stage 4.5 um, 0.26 um
     - 17.57 dB
     - 0.83 dB
   * - second stage 4.5 um, 0.2 um (built)
     - 17.49 dB
     - 0.77 dB
   * - the built chain with a 9 um third stage
     - 17.44 dB
     - 0.77 dB

The weak second stage gives the coupled third stage a smaller swing at ss_cold,
so the gate edges are slower, and a switch spends more of each period with
little overdrive, where its resistance follows the RF swing on the quad nodes.
The built chain reads -19.02 dBm in the stepped record at ss_cold.

Duty in the start-up windows
----------------------------

The start-up check counted the samples above half the supply in each LO period,
38 samples at 5 ps, so its duty moved in steps of 2.6 %. At ss_cold, with a true
duty of 52.7 %, single windows read 55.3 % and the record never settled. The duty
is now the time above the threshold with each crossing interpolated, which reads
52.5 % in the same windows; a test holds a sine with a known duty of 52.9 %
sampled at three phases.

CPU budget of the mended chain
------------------------------

The two new rows add the conversion record at four corners with the LO weak and
in eight mismatch samples at tt. Each change below was run at the corner where
the bench's figures are worst, against the setting before, on the extracted core
with the built chain; CPU is user time of one run on the 8-core machine with
other runs beside it:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figures before and after
     - CPU of one run, before and after
   * - conversion
     - trapezoidal integration instead of gear
     - gain_i at band centre 15.019 and 15.020 dB (tt), 17.477 and 17.485 (ss_cold),
       16.628 and 16.638 (ss_hot), 13.055 and 13.050 (ff_cold); least image
       rejection of the 8 samples 31.075 and 31.077 dB, I/Q phase within 0.02 deg
     - 98 and 84 s
   * - conversion
     - 20 ns of settling and a 70 ns record instead of 30 and 80 ns
     - gain_i 15.020 and 15.020 (tt), 17.485 and 17.486 (ss_cold), 16.638 and
       16.639 (ss_hot), 13.050 and 13.050 dB (ff_cold)
     - 84 and 70 s
   * - compression
     - reltol 1e-3 instead of 3e-4
     - P1dB -19.024 and -18.940 dBm, small-signal gain 17.489 and 17.475 dB (ss_cold)
     - 530 and 385 s
   * - noise
     - reltol 1e-3 instead of 3e-4
     - NF 3.980 and 3.990 dB, G_c 16.447 and 16.361 dB (ss_hot, 5.35 GHz)
     - 73 and 55 s
   * - startup
     - reltol 1e-3 instead of 3e-4
     - 253.35 and 253.35 ns, vcm 0.2664 V both (ss_cold)
     - 277 and 189 s
   * - startup
     - trapezoidal integration at 1e-3
     - 253.35 and 253.35 ns, vcm 0.2664 V both (ss_cold)
     - 189 and 175 s
   * - noise
     - a 70 ns switching record read from 20 ns instead of 80 ns from 30 ns
     - NF 3.990 and 3.990 dB, G_c 16.361 and 16.363 dB (ss_hot, 5.35 GHz)
     - 55 and 50 s
   * - leakage
     - trapezoidal integration instead of gear
     - worst of 20 samples -84.441 and -84.436 dBm, best -88.005 and -87.964 dBm (tt)
     - 11.3 and 10.2 s a sample
   * - model
     - trapezoidal integration in the transistor reference
     - transistor gain 17.291 and 17.298 dB, IIP3 -10.339 and -10.340 dBm (ss_cold)
     - 253 and 234 s
   * - model fault
     - aimed at the row ``iip3_least`` (ss_cold) instead of ``iip3`` (four corners)
     - the fault reads -18.04 dBm at ss_cold against -12
     - four runs and one (261 s)

With these changes the whole ``.ci/run`` on a clean clone took 103.6 CPU
minutes at commit 7750304; without the last three rows of the table above it had
taken 116.7 (see the README's Testbenches).

Not taken, each against the setting kept:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - What moved
   * - conversion
     - reltol 3e-4 or 1e-3
     - gain at ff_cold by 0.13 and 0.20 dB (13.433, 13.560 and 13.635 dB, with
       the second stage at 3 um and 0.26 um)
   * - conversion
     - 15 ns of settling and a 65 ns record
     - the record's floor at ss_cold from -70 to -48 dB, gain_q by 0.02 dB
   * - startup
     - a 300 ns record instead of 350 ns
     - start-up time at ss_cold 242.06 ns against 253.35 ns
   * - startup
     - trapezoidal integration at 3e-4
     - 252.39 ns at ss_cold, and less saved than at 1e-3
   * - noise
     - trapezoidal integration at 1e-3
     - G_c at ss_hot and 5.35 GHz by 0.11 dB
   * - compression
     - trapezoidal integration at 1e-3
     - the run at ss_cold stopped with a time step too small at 401 ns
   * - compression
     - reltol 2e-3
     - the run at ss_cold stopped with a time step too small at 406 ns, on the
       -6 dBm step
   * - model
     - 20 ns of settling in the transistor reference instead of 30 ns
     - the reference's IM3 at ss_hot by 0.22 dB (-53.92 and -54.14 dBc)

Stepped and fixed-power compression
-----------------------------------

``make compression-check`` runs the stepped compression record at ss_cold and
seven separate 200 ns records of ``compression_point`` at fixed input power, each
read over one IF period from 150 ns, and interpolates the 1 dB point of the fixed
runs against the -40 dBm one. Run once on the built chain (extracted core, both
benches at reltol 1e-3):

.. list-table::
   :header-rows: 1

   * - Input power
     - Gain, fixed power
     - Drop
   * - -40 dBm
     - 17.47 dB
     - 0.00 dB
   * - -22 dBm
     - 17.02 dB
     - 0.45 dB
   * - -21 dBm
     - 16.88 dB
     - 0.59 dB
   * - -20 dBm
     - 16.70 dB
     - 0.77 dB
   * - -19 dBm
     - 16.48 dB
     - 0.99 dB
   * - -18 dBm
     - 16.23 dB
     - 1.24 dB
   * - -17 dBm
     - 15.88 dB
     - 1.59 dB

The fixed-power runs give an input P1dB of -18.96 dBm against -18.94 dBm from the
stepped record, and the same small-signal gain to 0.01 dB, so the stepped figure
carries a few hundredths of a dB of error, not the 1 dB once assumed.

LO leakage after the chain was mended
-------------------------------------

When the LO chain got its class-A input stage, the worst of the 20 mismatch
samples of the leakage bench rose from -93.8 to -84.4 dBm, and the bench read
-86.1 dBm without mismatch. The bench was reading a start-up transient, not
steady leakage. At the operating point the fixture held lo0 and lo90 at their
low level (-0.447 V) and lo180 and lo270 at their high level, so the first edge
stepped every input coupling cap by a whole swing. The PMOS gate of the input
stage recovers only through its 7 um rhigh from the replica, with a time
constant of about 4.3 ns, and the bench's window (4 to 7.8 ns) fell inside that
recovery. At 4 ns the gates of the 0 and 90 chains ran at 44.6 % duty and those
of the 180 and 270 chains at 50.1 %, so their fundamentals no longer cancelled
at the quad nodes. The leaked power was common mode at the RF pins (the
differential part read -169.9 dBm). Runs on copies of the deck at tt with the
old fixture (working decks, not kept), the 20-period window started later:

.. list-table::
   :header-rows: 1

   * - Window start
     - LO power at the RF input
   * - 2 ns
     - -83.9 dBm
   * - 4 ns (the bench)
     - -86.1 dBm
   * - 8 ns
     - -93.8 dBm
   * - 16 ns
     - -110.4 dBm
   * - 24 ns
     - -122.7 dBm
   * - 36 ns
     - -126.9 dBm

Each LO port of the fixture now rests at its mean until its first edge, through
a series source that cancels the pulse's first level and ramps to zero over
that edge, so the coupling caps start at their bias. ``signoff sim
signoff/frontend.toml leakage --corner tt`` on the extracted core then reads
-131.1 dBm without mismatch and -124.3 to -96.2 dBm over the 20 samples (worst
sample 18), so mismatch sets the leakage again. In the whole ``signoff run`` of
commit 407a4bb the other figures stayed as they were at commit 7750304 to the
digits of the README's table (conversion gain 15.02 dB at tt and 5.25 GHz, the
image rejection row's 8 samples 31.10 to 46.63 dB, start-up 209.8 ns at tt).
Shortening the 7 um rhigh to
1.75 um, tried on a copy, only shortened the transient (-117.5 dBm without
mismatch) and was not taken.

A first version of the fix wrote each LO source as a repeated pwl that started
halfway up an edge. Its breakpoints drifted apart from the other sources' as in
the delayed copies above, and in a whole ``signoff run`` four conversion runs at
5.15 GHz stopped at 19.0 ns and eight noise runs at 16.7 or 65.8 ns with a time
step too small. That whole run took 137 CPU minutes, against 114.8 with the pulses. The pulses
were restored with the series ramp beside them.

I/Q balance on samples not used for design
------------------------------------------

The I/Q phase error is judged on mismatch samples that no design choice used.
The report run is ``make skew SEED=2712 SAMPLES=64`` (``signoff sim`` seeds
27120001 to 27120064), written down here before it was run. Design choices were
made on ``--seed 101`` (16 samples of the front end) and on LO-only working decks
drawn with ngspice seeds 5001 to 5032 and 7001 to 7064.

The report run on the built chain (``make skew SEED=2712 SAMPLES=64``, extracted
core, tt, 5.25 GHz, with the circuits and benches of commit 407a4bb), with the
I/Q phase error taken about 90 deg:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - samples
     - 64
   * - mean phase error
     - -0.67 deg
   * - sigma
     - 2.80 deg
   * - RMS about 90 deg
     - 2.85 deg
   * - one-sided 95 % upper bound of the RMS
     - 3.34 deg (target 1.2 deg)
   * - least image rejection
     - 23.8 dB, 11 samples under 30 dB
   * - I/Q gain ratio
     - sigma 0.018 dB
   * - slope of the phase error on the gate skew
     - 1.60, residual sigma 0.33 deg

A first run on the same seed, with the fixture of commit d4c976e whose LO
sources were a repeated pwl, read an RMS of 2.86 deg and a bound of 3.36 deg.
The same report gives the I/Q figures of each stage, each the sigma over the
64 samples, in degrees. The 50 % figure is the skew of the pulse centres,
(d90 + d270 - d0 - d180)/2, and the 25 % figure is (w0 + w180 - w90 - w270)/2
from the half pulse-width errors, the error that a 25 % LO made from two adjacent
phases at that node would carry. Rise and fall are the sigmas of each edge's phase,
over the four chains:

.. list-table::
   :header-rows: 1

   * - Node
     - 50 % figure
     - 25 % figure
     - Rise
     - Fall
   * - input stage (amp)
     - 0.57
     - 0.36
     - 0.56
     - 0.89
   * - second stage (mid)
     - 0.93
     - 0.30
     - 0.97
     - 1.24
   * - third stage (drive)
     - 1.31
     - 0.27
     - 1.29
     - 1.47
   * - quad gates
     - 1.74
     - 0.58
     - 1.69
     - 1.81

The tuning run on ``--seed 101`` (16 samples) read a sigma of 2.65 deg, an RMS
of 2.57 deg and 2 samples under 30 dB (24.5 dB). The earlier estimate of about
one part in twenty under 30 dB, taken from the row's own 8 samples, was wrong:
13 of these 80 samples fall under 30 dB, about one in six. The row's 8 samples
(31.1 to 46.6 dB with the present fixture) are a guard against a change that
spreads the phase, not a measure of the yield.

A bound of 1.2 deg needs an RMS of at most 1.02 deg from 64 samples, so with the
slope of 1.60 and the residual of 0.33 deg the gate skew sigma would have to fall
to about 0.6 deg, a third of the built chain's. Three kinds of change were
tried on the tuning seeds and in LO-only working decks (four chains into both
quads, not kept in the project), and none reaches it within the supply row, the
LO drive margin and the CI budget.

Each is written up with its runs and figures in its own record, which the
``image_rejection`` row lists under ``out_of_reach``: I/Q balance attempt: a
25 % LO from gates; I/Q balance attempt: 25 % conduction from series switches;
and I/Q balance attempt: the 50 % chain sized against the L offset. In short:
two-input gates could not form a quarter-period pulse at the slow corners (the
best of five gate forms swung the quad gates 0.64 V at ss_cold); two series
switches in each quad branch read a phase error sigma of 2.09 deg against
2.65 deg on ``--seed 101``, for twice the quad's devices and gate load; and the
chain sized with longer channels read a gate skew sigma of 1.03 deg against
1.60 deg in LO-only samples, but left the gates under the start-up figure's
swing at ss_hot with each LO phase 3 dB weak.

The chain is therefore left as built, and the bound stands in
``signoff/pending`` with its best figure, 3.34 deg on the report seed, 3.22 deg
with the sleep footers (I/Q balance with the sleep devices).

KLU in the transient benches
----------------------------

Two clean-clone ``.ci/run`` runs of commits 407a4bb and 7707b2e took 114.8 and
121.9 CPU minutes, against a budget of 120, with the same design and nothing else
running. ngspice's KLU solver in place of its default Sparse 1.3 takes a fifth to
a quarter off each transient bench, with the figures unchanged. Each was run at
the bench's worst corner against the whole run of 407a4bb (CPU is the run's time
on the 8-core machine with a few other runs beside it, one thread each):

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures with Sparse and with KLU
     - CPU of one run, Sparse and KLU
   * - conversion
     - gain_i 15.0206 and 15.0206 dB (tt), 13.018 and 13.0175 dB (ff_cold,
       5.15 GHz); I/Q phase 90.016 and 90.017 deg (ss_cold)
     - 87 and 64 s (tt)
   * - startup
     - 253.35 and 253.35 ns, vcm 0.2663 and 0.2664 V (ss_cold)
     - 212 and 175 s
   * - leakage
     - worst of 20 samples -96.22 and -96.22 dBm (tt)
     - 11 and 8 s a sample
   * - model, transistor reference
     - agreement 0.3640 and 0.3640 dB, IIP3 -10.338 and -10.338 dBm (ss_cold)
     - 166 and 128 s
   * - compression
     - P1dB -18.935 and -18.932 dBm (ss_cold)
     - 385 s (the earlier measurement in the README) and 315 s

The compression deck stays on Sparse, because the model bench runs the same deck
on the model, and there KLU stopped on a time step too small after 48 ps. The
noise bench stays on Sparse too, since KLU breaks ``.noise``.

Sleep mode
----------

In sleep (en low) the front end draws only leakage. Each block makes its own
inverted copy of en where it needs one, and every node is held by a device or a
resistor:

.. list-table::
   :header-rows: 1

   * - Block
     - Sleep devices
     - State in sleep
   * - ``lna_bias``
     - PMOS in the mirror's diode connection (gate enb), 5 um NMOS pull-down
       on the mirror gate, 8 um PMOS at the top of the vcm divider
     - the reference has no path, the input gates and vcm at vss
   * - ``lo_amp_core``
     - a 30 um PMOS header over the input stage's PMOS and its replica (gate
       enb) with a 1 um NMOS holding the header's drain at vss, and an NMOS
       footer under each coupled stage (12 and 24 um), each about a quarter of
       its stage's pull-down resistance
     - the input stage's drain and gate at vss, every later stage output near
       vdd, no crowbar path
   * - ``lo_driver``
     - 1 um PMOS hold from its input to vdd (gate en)
     - input at vdd, quad gates at vss, every switch off

The diode connection of the mirror runs through a switch that carries no DC
current. A series switch between ``ibias`` and the mirror was tried first on
paper: the mirror's VGS at 100 uA is 0.72 V at ss_cold against a 1.08 V supply
(0.64 V at tt, one device run), so an NMOS there would sit under threshold. The
PMOS switch sees 0.72 V of source-gate voltage instead. The mirror MIM moved to
the drain, so that the switch's few kohm add a pole far above the diode loop's
unity gain (gm3 over the 2.6 pF MIM, about 0.4 Grad/s).

The self-biased inverters of ``lo_amp_core`` cannot be stopped by pulling
their inputs to a rail, because the feedback resistor then carries about 110 uA
from the output. A transmission gate in the feedback path was measured too, one
1 um NMOS and one 1 um PMOS at half the supply: 115 kohm at ss_cold, 7.4 kohm
0.15 V below and 13.8 kohm 0.15 V above, too nonlinear for a bias path. The
footer was taken instead, first one under each stage (12, 12 and 24 um). The
input stage's footer later gave way to a header (Terminal voltages of the LO
chains in sleep).

Every sleep device adds a PSP instance to each transient, and the time per
time point grows with the number of instances, while the number of time points
stays the same (25.7k against 25.8k in the conversion bench at tt). The first
cut, with a footer a stage, a 1 um pull-up alone on the low-gain switch's gate
and nothing on the mirror gate, ran the conversion bench at tt about a fifth
slower than commit acacd98. A 0.2 pF capacitor and a 4 um pull-up on the
switch's gate, which the tank swing otherwise moves, and a 0.18 pF MIM on the
mirror gate each took a few per cent off.

One footer shared by the three stages took about another tenth off, but it
failed. The whole ``.ci/run`` of commit 2932b70 (184.3 CPU minutes) ended
SIGNOFF FAIL on the ``buffer_stability`` row: the self-bias loop's phase margin
read 19 deg at every corner (unity gain at 317 MHz at tt, against 143 MHz
before), because the later stages' currents in the shared footer fed back into
the input stage's source. A 12 um footer for the input stage and one of 36 um
shared by the two coupled stages (commit 5578c70) restored the margin (89.8 deg
at tt, 85.8 deg at ff_cold, 125.9 deg at ss_cold), but in that commit's
``.ci/run`` 5 of the image rejection row's 8 samples fell under 30 dB (25.4 to
39.2 dB, median 28.9 dB), against 2 of 8 with a footer a stage on the same
seeds (25.8 to 57.6 dB, median 35.7 dB); the shared node couples the two
stages' edges. That run was stopped before its end. Each stage then had its own
footer (12, 12 and 24 um), and the stability bench read 88.4 deg at tt and
83.4 deg at ff_cold. In runs side by side, the conversion bench at tt took
91.8 s with a footer a stage against 74.8 s for commit acacd98. In receive the
footers move the quad gates' duty by under half a point (49.3 % at tt, 51.7 %
at ss_cold, 48.4 % at ff_cold, against 49.8, 52.7 and 48.8 %) and the gain at
band centre by under 0.1 dB.

With the LO running in sleep, the input stage's gate swings about vss (Terminal
voltages of the LO chains in sleep) and no quad gate rises above 0.4 mV. The
``sleep`` bench reads the row from a record with the LO idle, as the row is
defined, and runs the LO for 30 ns beside it for the gates and the current of
its last 20 periods, -0.003 to 0.039 uA at the four corners (``signoff sim
signoff/frontend.toml sleep`` on the circuits of commit 13b80b4).

Sleep figures (``signoff sim signoff/frontend.toml sleep`` on the tree above
commit acacd98, extracted core, schematic LO chain and bias), with the reference
from a PMOS mirror and counted with vdd:

.. list-table::
   :header-rows: 1

   * - Corner
     - Sleep current, LO idle
     - Highest quad gate
   * - tt
     - 0.021 uA
     - 0.4 mV
   * - ff_cold
     - 0.021 uA
     - 0.3 mV
   * - ff_cold at 85 C
     - 1.28 uA
     - 0.4 mV
   * - ss_hot
     - 0.024 uA
     - 0.5 mV

The planted slip ``tests/faults/strapped_enable.patch`` ties the lo0 buffer's
enable to vdd. Run on a copy, it raised the sleep current to 732 uA at tt and
281 uA at ss_cold, with that chain's gates at 1.26 V.

Wake takes 205 ns at tt and 233 ns at ss_cold from en rising (``wake``
bench, 400 ns record; CI runs 350 ns). vcm falls to vss in sleep, so the quad
nodes recharge through (Rb + 2 R_th)(Cc + 6 pF) as after a supply ramp, and the
start-up figure's condition is reached at about the same time after en as after
the ramp.

Low-gain mode
-------------

The input pair's own compression was measured first, with the quads held
through their drivers and a 25 ohm bench resistor across the drains, which
keeps their swing small (``signoff sim signoff/frontend.toml pair_compression
--corner ss_hot,ss_cold``, block bench, on the tree above commit acacd98): the
drain pair's fundamental falls 1 dB at -7.2 dBm at ss_cold and -7.5 dBm at
ss_hot. A first run of the same deck before the modes, read by a scratch
script over the same windows, gave -7.6 and -8.3 dBm. With about 4.5 dB of room
to the -12 dBm row, the step stays a shunt across the tank, and nothing acts
ahead of the pair.

``gain_step`` is one PMOS across the tank, from dp to dn, with its gate
driven by an inverter of gain_low. Its source and drain sit at vdd, so it has
the whole supply as overdrive, and its midpoint is a virtual ground for the
differential signal. Its on-resistance falls at ff and rises at ss as the
quads' does, which holds the step where the tank moves most. An 80 um device
gave 17.4 to 19.0 dB (ff_cold highest) with the conversion bench run in both
modes, too near the 20 dB limit; 60 um gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, high and low
     - Step
     - I/Q phase in low gain
     - S11 in low gain
   * - tt
     - 15.06 and -0.65 dB
     - 15.71 dB
     - 90.00 deg
     - -11.4 dB
   * - ss_cold
     - 17.52 and 2.07 dB
     - 15.45 dB
     - 90.00 deg
     - -14.6 dB
   * - ss_hot
     - 16.65 and 1.87 dB
     - 14.78 dB
     - 90.00 deg
     - -12.7 dB
   * - ff_cold
     - 13.26 and -3.56 dB
     - 16.81 dB
     - 89.99 deg
     - -10.2 dB

(``gain_step`` and ``match`` benches at band centre, on the tree above
commit acacd98, extracted core.) The switch's off capacitance adds to the tank in
high gain. The gain at band centre and S11 moved by under 0.1 dB, so Cex was
left as it was.

The match bench's loaded Q failed in low gain, since the shunted tank has no
peak 3 dB above its sides. The bench now reads the mode from its operating point
and prints the loaded Q in high gain only.

Input compression in low gain was first run at all four corners with the first
cut of the sleep devices (a footer a stage, the switch gate without its
capacitor), from a stepped record at -30, -9, -6, -3 and 0 dBm at band centre
(``compression_low`` with those steps at reltol 1e-4, on the tree above commit
acacd98, extracted core):

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Gain change at -6, -3 and 0 dBm
     - P1dB
   * - tt
     - -0.67 dB
     - +0.18, -0.02 and -0.79 dB
     - above 0 dBm
   * - ss_cold
     - 2.05 dB
     - -0.71, -1.67 and -3.27 dB
     - -5.08 dBm
   * - ss_hot
     - 1.85 dB
     - -0.74, -1.62 and -3.10 dB
     - -5.12 dBm
   * - ff_cold
     - -3.54 dB
     - +0.62, +0.83 and +0.58 dB
     - above 0 dBm

The least was at ss_hot. The first record, at the high-gain deck's reltol of
1e-3 and with steps up to +6 dBm, stopped on a time step too small at ss_cold
(in the -3 dBm step), tt (+3 dBm) and ff_cold (0 dBm); a fixed-power run at
0 dBm stopped within 2 ns at ss_cold. Trapezoidal integration, KLU, maxord 2, a
smaller xmu and a smaller gmin all stopped the same way, and reltol 3e-4 or
1e-4 ran through. Each of the five-step records above took about 25 CPU minutes
at reltol 1e-4.

The ``ip1db_low_gain`` row runs one record, so its cost was cut against that
five-step run (-5.12 dBm at reltol 1e-4), at ss_hot (CPU of one run with nine or
ten others beside it on the 8-core machine, so about a third above its cost
alone). The first three records ran with the circuits of that time, before the
low-gain switch's gate got its 0.2 pF and the footers were merged; the last two
ran with one footer shared by the three stages, which was split again later
(see Sleep mode):

.. list-table::
   :header-rows: 1

   * - Record
     - P1dB at ss_hot
     - CPU
   * - steps at -30, -12, -6 and -3 dBm, 280 ns, reltol 3e-4, gear
     - -5.04 dBm
     - 697 s
   * - the same, trapezoidal integration
     - -5.16 dBm
     - 570 s
   * - 40 MHz IF, 35 ns steps at -30, -12, -6 and -3 dBm, reltol 3e-4, trapezoidal
     - -5.67 dBm
     - 338 s
   * - steps at -30, -6 and -3 dBm, 220 ns, reltol 3e-4, trapezoidal, shared footer
     - -4.497 dBm
     - 528 s
   * - steps at -30, -12, -6 and -3 dBm, 280 ns, reltol 3e-4, trapezoidal, shared footer
     - -4.499 dBm
     - 494 s, with two runs beside it

A 40 MHz IF reads the small-signal gain 0.5 dB lower through the baseband pole
and moves P1dB by 0.5 dB, so the row stays at 20 MHz, with trapezoidal
integration and the step at -12 dBm, which shows the gain at the row's limit.
The later circuits read the low-gain P1dB about 0.6 dB higher. The change was
not isolated; the likeliest cause is the switch gate, which with its capacitor
no longer follows the tank swing. The four corners were therefore run again with
the row's record (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Small-signal gain
     - Gain change at -12, -6 and -3 dBm
     - P1dB
   * - tt
     - -0.65 dB
     - +0.12, +0.33 and +0.22 dB
     - above -3 dBm
   * - ss_cold
     - 2.00 dB
     - -0.03, -0.50 and -1.42 dB
     - -4.37 dBm
   * - ss_hot
     - 1.79 dB
     - -0.08, -0.59 and -1.41 dB
     - -4.50 dBm
   * - ff_cold
     - -3.60 dB
     - +0.24, +0.82 and +1.16 dB
     - above -3 dBm

(``signoff sim signoff/frontend.toml compression_low --corner
tt,ss_cold,ss_hot,ff_cold``, extracted core, the circuits of commit b782e7d,
whose footer is shared by the three stages, with the record of the row.) The least is again at ss_hot, 7.5 dB above the
-12 dBm row, so the row runs there.

I/Q balance with the sleep devices
----------------------------------

The kit draws each device's mismatch from one random sequence in netlist order,
so the sleep devices in ``lna_bias``, which is expanded first, move every later
device onto new draws. The eight fixed samples of the ``image_rejection`` row
are therefore new samples of the chain, and each change of the sleep devices
drew them again. With a footer a stage the row reads 25.8 dB in sample 4 and
27.0 dB in sample 3, and 31.1 to 57.6 dB in the other six, against 31.1 to
46.6 dB before the modes, on which samples the chain had been chosen (conversion
bench, tt, 5.25 GHz, extracted core). With one footer shared by the three
stages (commit b782e7d) it read 28.1 dB in sample 1 and 32.0 to 44.7 dB in the
other seven.

The report seed of the I/Q balance work was run again with that shared footer
(``make skew SEED=2712 SAMPLES=64``, extracted core, tt, 5.25 GHz, with the
circuits and conversion bench of commit b782e7d), before its loop margin was
found at 19 deg, and then with a footer a stage, on the circuits of commit
3b50361 and the conversion deck at reltol 3e-4 (CPU budget with the modes):

.. list-table::
   :header-rows: 1

   * - Figure
     - Before the modes (407a4bb)
     - Shared footer (b782e7d)
     - Footer a stage (3b50361)
   * - RMS phase error about 90 deg
     - 2.85 deg
     - 2.27 deg
     - 2.75 deg
   * - One-sided 95 % upper bound of the RMS
     - 3.34 deg
     - 2.66 deg
     - 3.22 deg
   * - Least image rejection
     - 23.8 dB
     - 27.7 dB
     - 24.5 dB
   * - Samples under 30 dB
     - 11 of 64
     - 5 of 64
     - 16 of 64
   * - Gate skew sigma, amp, mid, drive and gate nodes (50 % figure)
     - 0.57, 0.93, 1.31 and 1.74 deg
     - 0.59, 1.02, 1.27 and 1.46 deg
     - 0.71, 1.06, 1.36 and 1.68 deg
   * - Slope of the phase error on the gate skew
     - 1.60
     -
     - 1.63

The built chain with a footer a stage spreads the phase as the chain did before
the modes; the shared footer's smaller figure is within what two draws of 64
samples can differ by (the sigma of an RMS from 64 samples is about 9 %), and
that footer failed the loop margin anyway.

On seeds that no design choice used, one sample in four to six falls under
30 dB, so all eight fixed samples hold only by chance (about a tenth to a fifth
of the time). Holding them takes the phase error bound of the I/Q balance
target, which three recorded attempts found out of reach (I/Q balance on
samples not used for design). The row stays in ``frontend.toml`` with its limit,
lists those three attempts under ``out_of_reach``, and stands in
``signoff/pending`` with its figure, so the front end ends SIGNOFF OPEN on it.
The choice between the footer arrangements was made on the row's new samples
only to reject the shared footer of the coupled stages, whose spread (median
28.9 dB) stood apart from both others.

CPU budget with the modes
-------------------------

The clean-clone ``.ci/run`` of commit ac45f2c took 180.1 CPU minutes against a
budget of 140 with the modes. Each change below was run at the bench's worst or
typical corner against the setting before, on the extracted core with the
circuits of commit 3b50361; CPU is user time of the runs compared, which ran side
by side with the same number of other runs beside them:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - Figures before and after
     - CPU of one run, before and after
   * - conversion
     - reltol 3e-4 instead of 1e-4
     - gain_i 15.058 and 15.053 dB (tt), 13.240 and 13.298 dB (ff_cold,
       5.15 GHz), 14.957 and 14.897 dB with the LO 3 dB weak (tt); image
       rejection of the row's four samples under 40 dB 27.00 and 27.09, 25.82
       and 26.06, 34.07 and 33.87, 37.30 and 36.89 dB
     - 107 and 76 s (tt), 85 and 60 s (ff_cold)
   * - compression
     - klu instead of sparse
     - P1dB -19.249 and -19.245 dBm, gain 17.383 dB both (ss_cold)
     - 572 and 457 s
   * - compression
     - trapezoidal integration and klu, the -6 dBm step left out (400 ns)
     - P1dB -12.786 and -13.096 dBm, small-signal gain 14.88 and 15.05 dB (tt);
       -19.249 and -19.299 dBm (ss_cold), -17.996 and -18.045 dBm (ss_hot),
       -10.264 and -10.276 dBm (ff_cold)
     - 590 s in the CI run of ac45f2c against 306 to 337 s, four corners side
       by side with two model runs
   * - noise
     - klu for the switching record, sparse again for the held runs
     - estimate 4.0062 dB and G_c 16.182 dB both (ss_hot, 5.35 GHz)
     - 73 and 59 s
   * - compression_low
     - klu
     - P1dB -4.603 dBm and small-signal gain 1.865 dB both (ss_hot)
     - 505 and 406 s
   * - model
     - reltol 3e-4 in the transistor reference
     - transistors' gain 17.284 and 17.281 dB, IM3 -50.58 and -50.80 dBc, IIP3
       -9.71 and -9.60 dBm; the model's IIP3 -10.382 dBm and the gain error
       0.350 and 0.348 dB (ss_cold)
     - 320 and 277 s
   * - model
     - klu in the LNA block run, trapezoidal integration in the model's two-tone
       runs
     - gm, a3 and its angle, the tank and the switch fit unchanged; the model's
       IIP3 -10.398 and -10.382 dBm, gain error 0.348 and 0.354 dB (ss_cold),
       -2.603 and -2.613 dBm, 0.227 and 0.239 dB (ff_cold)
     - block run 44 and 34 s, model runs 70 and 54 s (ss_cold)
   * - compression
     - 20 ns of settling instead of 40 ns (380 ns)
     - P1dB -19.299 and -19.276 dBm (ss_cold), -10.276 and -10.278 dBm
       (ff_cold), small-signal gain within 0.002 dB
     - a twentieth of the record

Trapezoidal integration moved the compression record's small-signal gain onto the
conversion bench's (15.05 dB at tt and 5.25 GHz in both): at reltol 1e-3, gear
had read it 0.17 dB lower at tt and 0.08 dB lower at ss_cold. With the
-6 dBm step kept, trapezoidal integration at 1e-3 stopped on a time step too
small 1 ns and 5 ns into that step at ss_cold and ff_cold ("trouble with node
xfe.vcas"); the gain falls 1 dB before -9 dBm at every corner (the highest P1dB
is -10.3 dBm, at ff_cold), so that step added nothing to the figure. At reltol
3e-4 trapezoidal integration ran through the -6 dBm step at every corner, but
took about as long as gear and klu at 1e-3 (1926 s for the four corners). The
model bench runs the same deck on the model, with sparse; there the model's own
P1dB at ss_cold read -20.22 dBm against -19.99 dBm with gear, and its IIP3
-10.398 dBm against -10.382 dBm.

``make compression-check`` was run again with the new record and with the
fixed-power deck on the same integration and solver (extracted core, ss_cold,
circuits of commit 3b50361): the fixed-power runs read 17.46 dB at -40 dBm,
drops of 0.47, 0.62, 0.80, 1.03, 1.32 and 1.66 dB at -22 to -17 dBm, and an
input P1dB of -19.15 dBm, against -19.30 dBm and 17.47 dB from the stepped
record. The stepped figure now reads 0.15 dB low, against 0.02 dB with gear
(Stepped and fixed-power compression), so it errs on the safe side of the row.

Not taken:

.. list-table::
   :header-rows: 1

   * - Bench
     - Change
     - What it gave
   * - startup, wake
     - reltol 2e-3 instead of 1e-3
     - the same figures (260.42 ns and 226.84 ns at ss_cold) and no saving
       (231 against 238 s, 241 against 244 s); the time step there is not set
       by the tolerance
   * - startup
     - a 20 ps longest step instead of 10 ps
     - 73.4k time points against 80.6k, 213 against 216 s
   * - noise
     - trapezoidal integration at 1e-3 with klu
     - G_c 16.367 dB against 16.182 dB (ss_hot, 5.35 GHz), 68 s, not timed
       side by side
   * - model
     - trapezoidal integration and klu in the LNA block run
     - a3 -8.00 per V^2 at 12.7 deg against -5.37 at 47.2 deg (ss_cold), the
       model's IIP3 -10.508 dBm against -10.398 dBm; 30 against 43 s
   * - conversion
     - each LO phase from a behavioural source (a clipped triangle) with no
       breakpoints
     - half the accepted time points (10.3k against 19.1k at tt) but 4.4k
       rejected ones, 57 against 60 s, and the gain 0.05 dB higher

The whole clean-clone ``.ci/run`` then took, with nothing else running on the
8-core machine:

.. list-table::
   :header-rows: 1

   * - Commit
     - Changes
     - CPU (user and system)
     - Wall
   * - ac45f2c
     - the modes, before this round
     - 180.1 min
     - 32 min 28 s
   * - 42c383a
     - conversion, compression, noise and compression_low decks
     - 147.2 min
     - 26 min 3 s
   * - 31f72c0
     - the model bench's block and model runs, 20 ns of compression settling
     - 136.0 min
     - 24 min 15 s
   * - 4eadb25
     - none to the simulated files or configurations; documents, plots and
       three tests
     - 113.3 min
     - 20 min 51 s

In the run of 31f72c0 the spec runs took, summed over each bench's runs (wall
time of each run, one thread each): conversion 1569 s for 24 runs, compression
1214 s, startup 1084 s, model about 994 s for four corners and 194 s for the
tank fault, noise 753 s for 12 runs, gain_step 602 s, wake 504 s,
compression_low 406 s, leakage 235 s for 20 samples and sleep 206 s. In the
run of 4eadb25, the same work, each bench's runs took up to 28 % less (conversion
1377 s, compression 941 s, startup 804 s; noise 750 s, as before), and values.csv held the same figures
to the digit, so the CPU figure of a whole run wanders by up to a fifth on this
machine. The runs of 42c383a and 31f72c0 ended with 384 passed and 0 failed,
that of 4eadb25 with 387 (three new tests), each with the front end SIGNOFF OPEN
on the image rejection row alone. At 42c383a that row's ``out_of_reach`` key named the three
attempts in words, where signoff reads the paths of their records, so the row
stood there as a check that could not run, still pending; at 31f72c0 it names
the three records and reads as unmet and out of reach.

Two cost estimates of earlier runs were corrected by runs side by side. The
sleep footers cost about 5 % of a conversion run, not a fifth: with the footers
taken out of a copy (a cost check, not a design), the run at tt took 58.8 s
against 61.7 s, four runs beside each other; the earlier figure of 91.8 s
against 74.8 s compared runs with different neighbours. Eight conversion runs
side by side took 56.7 s each against 60.1 s for one alone, so the CPU figure of
a run depends little on how many run beside it, except beside long runs on the
sparse solver, where the same run took 76 s.

I/Q phase trim
--------------

The trim is a switched-capacitor bank on each antiphase pair of LO ports, lo0
with lo180 (I) and lo90 with lo270 (Q). With the 50 ohm LO source the bank's
capacitance delays the LO fundamental by about R C, and the limiting chain
passes that delay on at any swing (DR-35). Each weight is a MIM from each port
to its own bottom plate and one NMOS between the two plates. The plates swing in
antiphase, so the switch sits at a virtual ground, and its gate and the code
lines carry no LO. Each weight's plates are held through 100 kohm rhigh
resistors on a line of their own, which one minimum NMOS sets to vss while the
weight is on and another to vcm while it is off, so no resistor carries DC
(DR-32) and an off plate swings about vcm (DR-36, Terminal voltages of the trim
banks). The Q bank follows the code and the I bank its complement plus a fixed
unit, so Q minus I is 2 code - 64 units and code 32 loads the four ports alike
(DR-34). A unit is 2.81 fF at tt, half a 2 um MIM: the LSB and the fixed unit
each put a 2 um MIM in series with the port MIM to vss, which halves the part
that the switch changes.

The weights were sized with the ``trim_bank`` block bench, an AC run at 5.25
GHz of a Q and an I bank at every code (about 3 CPU seconds), on the bank of
commit 3151e09, whose off plates were held at vdd. The holds' rhigh resistors
add about 2.6 fF of fixed capacitance to every plate, which does not scale with
the weight, so each MIM below the MSB was enlarged until its switched
capacitance is its share of the MSB's at tt (2.07 um for the LSB and the fixed
unit, 2.205, 3.02, 4.2 and 5.805 um for the 2 to 16 unit weights). The present
holds kept those sizes, and the bank reads (``trim_bank``, circuits of commit
cb26907):

.. list-table::
   :header-rows: 1

   * - Corner
     - Unit
     - Q minus I at code 32
     - Smallest and largest step, in steps of two units
     - One port at code 32
   * - tt
     - 2.81 fF
     - 0.16 fF (0.06 unit)
     - 0.991 to 1.057
     - 123.9 fF
   * - ss_cold
     - 3.10 fF
     - 0.14 fF (0.05 unit)
     - 0.983 to 1.026
     - 134.4 fF
   * - ss_hot
     - 3.09 fF
     - 0.37 fF (0.12 unit)
     - 0.970 to 1.088
     - 134.2 fF
   * - ff_cold
     - 2.51 fF
     - 0.25 fF (0.10 unit)
     - 0.972 to 1.112
     - 113.0 fF

The conversion bench at tt and band centre, no mismatch, reads 90.05 deg at
the centre code with the LO at 0 dBm and 89.95 deg with each phase 3 dB weak
(CI run of commit 9e01dee; 89.995 and 89.994 deg without the trim). At 0 dBm
the gain to I lies within 0.01 dB of the bank held at vdd (14.935 against 14.932
dB), which put the gains 0.12 dB and 0.05 dB from the untrimmed front end's.

Four designs failed before this one, each run at tt and band centre on the
extracted core:

- Single-ended banks, one a port, with the plates held through 100 kohm rhigh
  resistors and the LSB as two 2 um MIMs in series. The resistors' fixed
  capacitance left the small weights short (the LSB at a third of its share,
  the 2 unit weight at 77 %), so the centre code put 10 fF more on the Q ports
  than on the I ports, and the conversion bench read 91.45 deg at the centre
  code. Holding the plates through a diode-connected NMOS and enlarging the small
  weights brought that to 3.4 and then 0.9 fF.
- The same banks shared their code lines. The off plates' swing coupled through
  the switches' overlap onto lines that the four banks share, whose drivers
  differ (the pins on one side, the complement's inverters on the other), so the
  fixed unit read 1.76 fF with the other weights off and 2.97 fF with them on. A
  20 kohm and MIM filter at each switch gate brought the centre to 0.05 fF, and
  the differential bank removes the coupling at its source.
- An offset-binary decoder, with the Q banks taking code - 32 units above code
  32 and the I banks 32 - code below it, so that every unit is off at code 32
  and the centre is exact by construction (0.002 fF) with 18 fF a port. Its 62
  gates made every transient dearer: the conversion bench with each phase 3 dB
  weak took 161 CPU seconds with the decoder alone and 182 with its banks,
  against 128 without a trim, in runs side by side. The unlike drivers of its I
  and Q control lines also moved the centre code's I/Q phase with the weak LO to
  89.35 deg with diode holds and 90.66 deg with resistor holds.
- ``trtol=14`` in the conversion deck took 16 % off a run but moved the I/Q
  phase at the centre code by 0.16 deg. It was not taken.

The trim makes each transient of the front end dearer. The conversion bench at
tt took 313 CPU seconds for its two runs (0 dBm and the weak LO) with the trim
against 245 without it, side by side, about 28 % more. Single-ended banks on the
four ports cost about as much (104.7 against 88.0 seconds a run), and a lumped
115 fF MIM on each port about 30 % more, so most of the cost is the ports'
capacitance and the banks' devices rather than their arrangement.

The trimmed I/Q balance is reported on ``--seed 8803``, written here before its
first run and used for no design choice: ``make skew TRIM=1 SEED=8803
SAMPLES=32`` (extracted core, tt, 5.25 GHz). The trim was sized without mismatch,
and the search was tried on the image_rejection row's 8 fixed samples.

The report run on that seed (``make skew TRIM=1 SEED=8803 SAMPLES=32``, circuits
of commit 8d7d95e, whose bank holds its off plates at vcm, extracted core, tt,
5.25 GHz) found codes 26 to 38 with 1.9 readings a sample on average:

.. list-table::
   :header-rows: 1

   * - Figure
     - Seed 8803, 32 samples
     - Target
   * - Untrimmed image rejection, least
     - 26.3 dB, 3 samples under 30 dB
     -
   * - Trimmed image rejection, least
     - 46.8 dB, no sample under 40 dB
     - at least 40 dB
   * - RMS residual phase error about 90 deg
     - 0.286 deg (mean 0.073 deg)
     -
   * - One-sided 95 % upper bound of that RMS
     - 0.361 deg
     - at most 0.5 deg

The residual is set by the step, about 1 deg a code at tt, whose quantisation
alone gives an RMS of 0.28 deg; the largest residual is 0.48 deg, about half a
step. The same seed on the bank of commit 594c3cb, whose off plates were held at
vdd, read 26.2 dB untrimmed, 47.1 dB trimmed and a bound of 0.373 deg.

The code found at 27 C was kept and run at -20 and 85 C in the image_rejection
row's eight samples (``make trim-drift``, the row's fixed samples, tt process,
circuits of commit 8d7d95e, design slope 0.96 deg a code): the image rejection
stays at 49.0 dB or more at -20 C and 46.1 dB or more at 85 C, against 47.4 dB
or more at 27 C, so a search once at power-up or test is enough over the
temperature range.

.. list-table::
   :header-rows: 1

   * - Sample
     - Untrimmed
     - Code
     - Trimmed at 27 C
     - At -20 C
     - At 85 C
   * - 1
     - 52.66 dB
     - 32
     - 52.66 dB
     - 48.97 dB
     - 58.63 dB
   * - 2
     - 52.47 dB
     - 32
     - 52.47 dB
     - 53.78 dB
     - 50.09 dB
   * - 3
     - 27.34 dB
     - 27
     - 52.27 dB
     - 51.10 dB
     - 55.93 dB
   * - 4
     - 25.90 dB
     - 38
     - 66.23 dB
     - 50.55 dB
     - 48.84 dB
   * - 5
     - 34.18 dB
     - 30
     - 55.92 dB
     - 59.01 dB
     - 50.95 dB
   * - 6
     - 55.48 dB
     - 32
     - 55.48 dB
     - 49.31 dB
     - 61.75 dB
   * - 7
     - 38.68 dB
     - 33
     - 47.40 dB
     - 50.83 dB
     - 46.09 dB
   * - 8
     - 31.32 dB
     - 29
     - 60.65 dB
     - 61.67 dB
     - 52.82 dB

The search reads the same samples at 27 C as the ``image_rejection`` and
``image_rejection_trimmed`` rows.

``make trim-sweep`` (circuits of commit cb26907) stepped the code through all 64
values inside one record of the whole front end with the RF source at zero, at
the four corners and both drives, and read the quad gates' I/Q skew at each
code. It took 16 to 20 CPU minutes a case. Each code is held for 4 ns plus 1.25
ns for every unit of the largest weight that it flips, a schedule set on the
bank of commit 3151e09, where a weight turned off charged its plates to vdd
through the 100 kohm holds (up to 31 ns for the 32-unit weight at ss_cold) and
against a longer record 59 codes at tt and 58 at ss_cold agreed within 0.02 deg.
The baseband step is the largest gate-skew step times the ratio of the baseband
move to the gate-skew move between codes 0 and 63, from the ``trim_reach``
record of the same case, which reads each end 40 ns after its switch:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO
     - Gate skew at codes 0 and 63
     - Ratio
     - Gate-skew steps, least and largest
     - Largest baseband step
     - Every step one way
   * - tt
     - 0 dBm
     - -19.95 and 19.35 deg
     - 1.540
     - 0.444 and 0.773 deg
     - 1.191 deg
     - yes
   * - ss_cold
     - 0 dBm
     - -24.33 and 23.54 deg
     - 1.210
     - 0.528 and 0.831 deg
     - 1.005 deg
     - yes
   * - ss_hot
     - 0 dBm
     - -22.44 and 21.74 deg
     - 1.154
     - 0.590 and 0.751 deg
     - 0.866 deg
     - yes
   * - ff_cold
     - 0 dBm
     - -17.81 and 17.19 deg
     - 1.636
     - 0.471 and 0.621 deg
     - 1.017 deg
     - yes
   * - tt
     - 3 dB weak
     - -18.43 and 17.81 deg
     - 1.571
     - 0.394 and 0.822 deg
     - 1.291 deg
     - yes
   * - ss_cold
     - 3 dB weak
     - -23.90 and 23.12 deg
     - 0.789
     - 0.537 and 0.792 deg
     - 0.625 deg
     - yes
   * - ss_hot
     - 3 dB weak
     - -21.39 and 20.71 deg
     - 0.863
     - 0.543 and 0.725 deg
     - 0.626 deg
     - yes
   * - ff_cold
     - 3 dB weak
     - -18.01 and 17.47 deg
     - 1.686
     - 0.444 and 0.740 deg
     - 1.247 deg
     - yes

The step target of 1.2 deg is missed in two cases: 1.29 deg at tt with the weak
LO, from the step into code 6, whose reading wanders (a sweep of that case that
held each code 4 ns longer and read six periods gave 0.71 deg at the gates for
that step against 0.82, and 1.12 deg at the baseband, with ``--at settle=8e-9
--at periods=6``), and 1.25 deg at ff_cold with the weak LO,
where the 8-unit weight reads heavy against the smaller ones (the steps into
codes 8 and 56 are 0.74 and 0.72 deg at the gates, those into 16 and 48 0.44 and
0.46 deg). The second is a miss of the design, which a unit a little smaller, or
the 8-unit weight sized at ff_cold rather than tt, would mend; it stands in
``signoff/pending`` as ``iq_trim_step``. The bank of commit 3151e09 read 1.28
deg there and 1.29 deg at tt with the LO at 0 dBm, from a reading of code 53
that wandered by about 0.1 deg (1.13 deg from a longer record). The searched
samples are not held back by the step, since the search keeps the best reading
within a step either way. The ss_cold compression at codes 0, 32 and 63 read
-19.91, -19.52 and -19.00 dBm, all above the specification's -21 dBm.

CPU budget with the trim
------------------------

The clean-clone ``.ci/run`` of commit 50c80c4 took 295.9 CPU minutes (53 min 41 s
on the wall) and that of commit b3cdb20, beside the trimmed skew report, the drift
run and the trim sweep, 312.9, against a budget of 150. Both ended green with
SIGNOFF OPEN for the front end on the untrimmed image rejection row alone. Three
causes add up: the banks make every transient of the front end about a quarter
dearer (313 against 245 CPU seconds for two conversion runs side by side), the
search reads 1.9 conversion records a sample where the untrimmed row read one,
and the model bench adds a transistor record at tt. This machine also ran the
pre-trim conversion deck at 82 to 128 CPU seconds against the 60 to 65 s of the
run of 31f72c0, and every bench's longest run reads about twice its earlier
figure, so the two budgets' runs are not on the same footing. Not tried yet:
fewer devices in the banks' holds (their 28 rhigh resistors cost about as much
as transistors in ngspice), the search's later codes inside the first record,
and the model's trim record at a shorter settling. The miss stands in
``signoff/pending`` as ``ci_cpu_budget``.

With the hold lines and the ``stress`` bench (Terminal voltages of the trim
banks), the clean-clone ``.ci/run`` took 196.3 CPU minutes (35 min 7 s on the
wall) at commit 9e01dee and 195.3 (32 min 48 s) at commit 22594f6, each alone on
the machine, against the same budget of 150, and the same simulated work took
188.2 and 209.0 CPU minutes at commits 8b34c97 and 646ecd6. Of the added work
the hold lines cost about 16 % of every transient and the ``stress`` bench about
16 CPU minutes (eight runs of 90 ns of record, the longest 129 s). The earlier
pair of figures was taken beside other runs, so it is not on the same footing.

With the sleep rows and the input stage's header (Terminal voltages of the LO
chains in sleep) it took 201.8 CPU minutes (33 min 50 s) at commit 13b80b4 and
207.1 (34 min 11 s) at commit fed9c92, which moves the reach row to ss_cold,
each alone on the machine. The ``stress_sleep`` bench adds about 5.5 CPU minutes
(eight runs of 30 ns, the longest 50 s); the run of commit 3389654,
with the 40 um gate hold in the header's place, took 220.1 CPU minutes.

Terminal voltages of the trim banks
-----------------------------------

The kit rates every terminal pair of an sg13_lv transistor at 1.6 V
(``VGS_MAX`` to ``VSB_MAX`` in its model cards), and no bench compared the
circuit's device voltages with that rating until the ``stress`` bench. It runs
the front end in receive with the RF source at zero, at codes 32, 0 and 63, each
from its own operating point, and writes every terminal node of every
transistor of ``phase_trim``, ``trim_complement``, ``lo_amp_core`` and
``lo_driver`` from 20 to 30 ns. Its post finds those transistors and their nodes
in the run's netlist, so a terminal that the deck does not save fails the run,
and prints the largest voltage between any two terminals of one transistor. The
row ``lo_device_voltage`` holds it to 1.6 V at every corner with each LO phase
at 0 dBm and at +3 dBm (``lo_emf`` 0.894 and 1.263 V), the ends of the
documented drive range that stress the devices most.

The bank of commit 3151e09 held the plates of an off weight at vdd through its
100 kohm holds. The MIM couples nearly the whole port swing onto its plate (the
port reaches 0.62 V with a +3 dBm LO), so an off plate swung from vdd minus to
vdd plus that amplitude, and its switch, gate at vss, saw the upper end from
gate to drain and from drain to bulk. Every weight is off at one of the three
codes. The bank now holds each weight's plates on a line of their own, which one
minimum NMOS sets to vcm while the weight is off and another to vss while it is
on, and the fixed unit's plates directly on vss (I bank, always on) or vcm (Q
bank, always off). An off plate then swings about vcm, from about -0.2 to 0.9 V
at ff_cold with a +3 dBm LO. The on state is as before, so the weights kept
their sizes.

``stress`` bench at every corner, the banks and LO chains from their schematics
with the extracted core (``signoff sim signoff/frontend.toml stress`` on the
circuits of commits b97b29c and cb26907), largest voltage between two terminals
of one transistor:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO of each phase
     - Banks, held at vdd
     - Banks, held at vcm
     - LO chains
   * - tt
     - 0 dBm
     - 1.601 V
     - 1.310 V
     - 1.265 V
   * - tt
     - +3 dBm
     - 1.768 V
     - 1.364 V
     - 1.336 V
   * - ss_cold
     - 0 dBm
     - 1.485 V
     - 1.230 V
     - 1.184 V
   * - ss_cold
     - +3 dBm
     - 1.653 V
     - 1.310 V
     - 1.354 V
   * - ss_hot
     - 0 dBm
     - 1.483 V
     - 1.249 V
     - 1.161 V
   * - ss_hot
     - +3 dBm
     - 1.652 V
     - 1.338 V
     - 1.332 V
   * - ff_cold
     - 0 dBm
     - 1.717 V
     - 1.401 V
     - 1.386 V
   * - ff_cold
     - +3 dBm
     - 1.883 V
     - 1.437 V
     - 1.390 V

Held at vdd, the highest pair was the gate and drain of an off switch, the
32-unit weight's in the I bank at code 63 at ff_cold. Held at vcm, it is the
gate and drain of the I bank's 2-unit switch, which is on at code 32 and whose
plates dip about 0.1 V below vss on the LO edges that its 1 um switch cannot
follow. The LO chains read the same on both banks, within 1 mV. The 20 to 30 ns
window reads the same as one from 60 to 110 ns, within 0.2 mV, at ss_cold and
ff_cold with the +3 dBm LO. In sleep, where vcm falls to vss, the banks read
1.437 V at ff_cold and 1.365 V at tt with the +3 dBm LO (the same deck with
``asleep = 1``, run once outside CI). The LO chains in sleep have a row of
their own (Terminal voltages of the LO chains in sleep).

Two other holds were tried in the ``trim_bank`` block bench (AC at 5.25 GHz, a Q
and an I bank at every code) and not taken:

- Every plate held at vcm in both states, with no line devices. The on switches
  then have vcm at source and drain, and the small weights fell short of their
  share, the 1-unit weight to 0.74 of it at ss_cold, so Q minus I at code 32
  read 0.42 to 1.78 units over the corners and the steps 0.48 to 1.89 units.
- The same with every switch twice as wide. The small weights came back (steps
  0.52 to 1.12 units), but the banks' standing load rose by 15 fF a port, and
  every weight would have needed new sizes.

With the lines the bank reads as the ``trim_bank`` table of I/Q phase trim
above gives, against a unit of 2.848 fF, Q minus I of 0.061 unit at code 32 and
steps of 0.997 to 1.056 units at tt with the old holds, and within the old
holds' spread at the other corners.

The off plates' junctions now sit 0.3 V rather than vdd from their bulk, which
adds about 2.5 fF to each port with every unit off. After a code switch the
flipped weights' plates move between vss and vcm, where the old holds moved
them between vss and vdd, and a unit turned on conducts at once: in the model's
LO block deck held 50 ns at code 63, the gate's delay 10 ns after the switch lay
within 0.002 ps of its final value at tt and 0.05 ps at ss_cold (10.4 and 12.5
ps moves), and in a scratch copy of that deck switched from code 32 to 31 and
back, the gate's phase at ss_cold lay 0.16 to 0.17 deg from its final value 10
ns after the switch back to 32, where the old holds left it 5.9 to 7.1 deg away.

On the whole front end the trim keeps its figures (I/Q phase trim above, circuits
of commits cb26907 and 8d7d95e, against the bank held at vdd): the reach is
least at ss_hot with the weak LO, 17.8 deg, against 17.9 deg at ss_cold in the
CI run of commit 50c80c4, so the ``iq_trim_reach`` row moved to ss_hot; the
largest baseband steps are 1.29 and 1.25 deg against 1.29 and 1.28 deg; the
trimmed image rejection of seed 8803 reads 46.8 dB against 47.1 dB; the centre
code reads 89.91 to 90.19 deg against 89.89 to 90.15 deg; and the ss_cold
compression at codes 0, 32 and 63 is within 0.02 dB of its earlier figures. The
design slope of the search follows the smaller unit, 0.96 deg a code at tt
(``trim_reach``, 59.3 and 119.8 deg at codes 0 and 63).

The line transistors make every transient of the front end dearer. The
conversion bench at tt and band centre took 77.5 CPU seconds against 66.8 on
the circuits of commit b97b29c, in two runs side by side (16 % more), about the
cost of 24 more PSP instances.

Terminal voltages of the LO chains in sleep
-------------------------------------------

Sleep with the LO running is documented use (README, Modes), so the sleep state
keeps the kit's 1.6 V rating too. The ``stress_sleep`` bench runs the front end
with en low and the reference from the kit PMOS mirror at code 0, where the Q
ports carry no trim unit and the I ports all 64, the lightest and the heaviest
LO load of any code, and writes the nodes of the ``stress`` bench from 20 to 30
ns. The row ``lo_device_voltage_sleep`` holds it to 1.6 V at every corner with
each LO phase at 0 dBm and +3 dBm.

With a footer under every ``lo_amp_core`` stage (commit 12cab99), sleep opened
each stage's only path to vss, so the input stage's drain and source and,
through the 12 kohm feedback, its NMOS gate rose to vdd. The LO, coupled through
the 150 fF with nearly its whole swing, rode on that gate and pumped it further:
at ff_cold with +3 dBm the gate ran from 0.86 to 2.06 V against the substrate,
the drain reached 1.65 V and the source 1.62 V, and the current of vdd and the
reference ran backwards. In a 110 ns record the highest pair read 2.062 V from
0 to 10 ns and 2.057 V from 100 to 110 ns, so the fault stands from the first LO
periods.

A gate held at a rail must still keep its LO swing, about 0.6 V either way,
within 1.6 V of the substrate and of its drain. With the footer the stage's
PMOS keeps the drain at vdd, so a gate held at vss would sit 1.9 V under it and
one held at vdd 1.9 V over the substrate.

The first mend held the gate at vdd through a PMOS (gate en) low enough in
resistance to attenuate the LO against the 150 fF, whose reactance is about 200
ohm at 5.25 GHz. Hold width against the highest pair at ff_cold with +3 dBm (the
sleep record at code 32, scratch copies of the circuits of commit 12cab99 with
the hold added):

.. list-table::
   :header-rows: 1

   * - Hold
     - Highest pair
     - Input gate, least and most
   * - none
     - 2.062 V
     - 0.86 and 2.06 V
   * - 10 um
     - 1.756 V
     - 0.75 and 1.76 V
   * - 20 um
     - 1.621 V
     - 0.95 and 1.62 V
   * - 30 um
     - 1.546 V
     - 1.05 and 1.55 V
   * - 40 um
     - 1.501 V
     - 1.11 and 1.50 V

With 40 um (commit 3389654) the ``stress_sleep`` row held at 1.32 to 1.53 V, but
in receive the hold's junction and overlap on the gate cost the chain its
margin where the LO is weakest. ``make trim-sweep`` on that commit found the
gate skew at ss_cold with each phase 3 dB weak still moving -23.4 and +22.6 deg
from code 32, but the baseband I/Q phase only -11.4 and +10.8 deg, a reach of
10.8 deg against the trim's 12 deg (14.0 deg at ss_hot with the weak LO, against
17.8 deg before). Conversion at ss_cold with the weak LO read 79.2 and 101.1 deg
at codes 0 and 63, against 71.4 and 108.3 deg without the hold, and the gain to
I 17.8 and 18.4 dB where it had been flat, so the chain no longer limited fully
there. The lo_amp loop's phase margin fell by 2 deg. In 8 fingers of 5 um the
hold also stopped the ``sleep`` bench's idle transient at ss_cold at its first
step (timestep too small at vdd's branch, trapezoidal integration), where 40 um
in 4 or 10 fingers ran. The hold was taken out.

The input stage now sleeps from the top. A 30 um PMOS header, gated by an
inverted copy of en made inside ``lo_amp_core``, sits between vdd and the source
and n-well of the stage's PMOS and its replica, about the resistance of the 12
um footer that it replaces, and the NMOS source and the replica's resistor go
to vss. In sleep the NMOS pulls the drain and, through the feedback, the gate to
vss, so the gate swings about vss, and a 1 um NMOS holds the header's drain, the
n-well of the PMOS pair, at vss, so the PMOS gates swing about their own bulk.
Without that hold the n-well followed the LO below vss through the PMOS's gate
capacitance, and the header read 1.61 V from drain to source at ff_cold with +3
dBm. No LO node carries a new device.

``stress_sleep`` bench at every corner (``signoff sim signoff/frontend.toml
stress_sleep``, the banks and LO chains from their schematics with the extracted
core, circuits of commits 12cab99 and 13b80b4), the highest pair of the LO
chains and of the banks:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO of each phase
     - LO chains, footer
     - LO chains, header
     - Banks, header
   * - tt
     - 0 dBm
     - 1.726 V
     - 1.284 V
     - 1.292 V
   * - tt
     - +3 dBm
     - 1.943 V
     - 1.315 V
     - 1.336 V
   * - ss_cold
     - 0 dBm
     - 1.598 V
     - 1.170 V
     - 1.202 V
   * - ss_cold
     - +3 dBm
     - 1.816 V
     - 1.207 V
     - 1.266 V
   * - ss_hot
     - 0 dBm
     - 1.601 V
     - 1.177 V
     - 1.218 V
   * - ss_hot
     - +3 dBm
     - 1.814 V
     - 1.214 V
     - 1.290 V
   * - ff_cold
     - 0 dBm
     - 1.849 V
     - 1.396 V
     - 1.390 V
   * - ff_cold
     - +3 dBm
     - 2.070 V
     - 1.423 V
     - 1.421 V

With the header the highest pair of the chains is the header's own, from drain
(vss) to source (vdd) plus the LO's ripple on the held drain; the banks read as
with the footer. A 110 ns record of the ``stress_sleep`` deck at
ff_cold with +3 dBm and at ss_cold with 0 dBm reads the same highest pair
within 1 mV in every 10 ns window. The receive deck run asleep at ff_cold with
+3 dBm reads the chains at 1.423, 1.411 and 1.424 V at codes 0, 32 and 63, and
the banks at most 1.437 V at code 32, the I bank's 2-unit switch as in receive;
the row runs code 0, where the chains read their highest, and the banks' highest
stands in ``lo_device_voltage``.

Sleep figures on the header (``signoff sim signoff/frontend.toml sleep``, commit
13b80b4): 0.0003 to 0.030 uA with the LO idle, 1.57 uA at ff_cold and 85 C
(1.30 uA with the footer, the header leaking more than the footer did), and with
the LO running -0.003 to 0.039 uA, where the footer's chain drove the current
backwards.

In receive the header drops its share of the input stage's current above the
PMOS half, where the footer's sat under the NMOS half, and no LO node carries a
new device. In the clean-clone CI run of commit 13b80b4, against that of commit
9e01dee with the footer: the lo_amp loop's phase margin reads 89.8 deg at tt
and 84.6 deg at ff_cold (88.4 and 83.4 deg), the input P1dB -19.6 dBm at ss_cold
(-19.5 dBm), the conversion gain and noise within about 0.1 dB, and the sleep current
at ff_cold and 85 C 1.57 uA (1.30 uA). The trim keeps its reach; ``make
trim-sweep`` on commit 13b80b4:

.. list-table::
   :header-rows: 1

   * - Corner
     - LO of each phase
     - Gate skew at codes 0 and 63
     - Ratio
     - Largest baseband step
     - Reach
   * - tt
     - 0 dBm
     - -19.99 and 19.31 deg
     - 1.549
     - 1.433 deg
     - 30.18 deg
   * - ss_cold
     - 0 dBm
     - -24.37 and 23.58 deg
     - 1.208
     - 0.988 deg
     - 28.66 deg
   * - ss_hot
     - 0 dBm
     - -22.52 and 21.81 deg
     - 1.158
     - 0.851 deg
     - 25.33 deg
   * - ff_cold
     - 0 dBm
     - -17.94 and 17.33 deg
     - 1.647
     - 1.081 deg
     - 28.77 deg
   * - tt
     - 3 dB weak
     - -18.22 and 17.61 deg
     - 1.565
     - 1.097 deg
     - 27.64 deg
   * - ss_cold
     - 3 dB weak
     - -23.62 and 22.84 deg
     - 0.732
     - 0.590 deg
     - 16.75 deg
   * - ss_hot
     - 3 dB weak
     - -21.22 and 20.53 deg
     - 0.854
     - 0.625 deg
     - 17.50 deg
   * - ff_cold
     - 3 dB weak
     - -17.89 and 17.34 deg
     - 1.698
     - 1.139 deg
     - 29.50 deg

Every step runs one way. The reach is now least at ss_cold with the weak LO,
16.75 deg against 17.50 deg at ss_hot, so the ``iq_trim_reach`` row moved to
ss_cold. The largest baseband step, 1.433 deg into code 56 at tt with 0 dBm, is
the sweep's gate-skew step of 0.925 deg times the ratio, and the steps beside it
read 0.547 and 0.517 deg, the wandering of the sweep's short reading. Conversion
records of codes 54 to 57 at tt with 0 dBm, each from its own operating point,
read baseband steps of 0.98, 1.27 and 1.04 deg on this commit and 0.98, 1.35 and
0.94 deg on the circuits of commit 12cab99, whose sweep had read 1.191 deg at
most at that drive. The largest step thus did not grow; it stays over the 1.2
deg target, in ``signoff/pending``. The ss_cold compression at codes 0, 32 and
63 reads -19.95, -19.55 and -19.10 dBm.

On 64 samples of seed 2712 (``make skew SEED=2712 SAMPLES=64``, commit 13b80b4)
the I/Q phase error reads an RMS of 2.35 deg, upper bound 2.76 deg, 8 samples
under 30 dB and the least 26.8 dB, against 2.75 deg, 3.22 deg and 16 samples
with a footer a stage (commit 31f72c0). The header, like every device before it,
gave all later devices new draws, so the two runs are different samples of the
same seed. The row's 8 fixed samples read 27.0 to 47.4 dB untrimmed, three
under 30 dB (25.9 to 55.5 dB, two under, with the footer), and 47.4 to 55.2 dB
after the search.

``make lo-drive`` on commit 13b80b4 converts at every corner with each phase at
+3 dBm and with lo0 and lo90 at 45 % duty, and at -6 dBm at tt, ss_hot and
ff_cold, but not at ss_cold: 6.1 dB to I, 2.5 dB to Q and 70.8 deg. The point
had already failed on commit 12cab99, after the trim banks had loaded the LO
ports (10.0 and 7.4 dB, 79.97 deg); it converted on commit 407a4bb, before them.
At -5 dBm (``lo_emf`` 0.5) ss_cold converts on both, with 14.7 and 13.7 dB at
90.5 deg on the header against 16.1 and 15.6 dB at 91.0 deg with the footer, so
the header costs the chain about 1 dB of LO drive there. The documented
LO range is now -5 to +3 dBm. A wider header, which would degenerate the PMOS
half less, was not tried.

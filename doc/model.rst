Model of the front end
======================

``model/frontend.va`` is a Verilog-A model of the whole chain with the ports of
``frontend``, compiled by OpenVAF. The ``model`` bench fits its parameters at
each corner from short block runs on transistors, simulates it in the benches'
own fixture (the real LO sources behind 50 ohm, the 50 ohm source resistors and
the 3 pF ``cap_cmim`` loads) and compares it with a two-tone run of the whole
chain on transistors, and at tt also with a one-tone run in low gain. The model
is continuous in time. Its LO drive, its mode pins and its trim code are smooth
functions of the port voltages, so it needs none of the event operators that
OpenVAF does not support.

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Port
     - Function
   * - vdd, vss
     - supply
   * - rfp, rfn
     - RF input
   * - ibias
     - reference current input
   * - lo0, lo90, lo180, lo270
     - four-phase LO
   * - bbip, bbin, bbqp, bbqn
     - I and Q baseband outputs
   * - en
     - high to receive, low to sleep
   * - gain_low
     - high for low gain
   * - trim0 .. trim5
     - I/Q phase trim code, static, trim5 the most significant, 32 at the centre

Equations
---------

Every element is one side of the differential circuit, between a node and vss
or vdd.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Part
     - Equation
   * - Input match
     - a series ``rin``, ``lin``, ``cin`` from each RF port to vss
   * - Mode pins
     - awake = (1 + tanh((V(en) - V(vdd) / 2) / 2 vstep)) / 2, and low the same
       of V(gain_low), each 0 or 1 at a static level
   * - LNA
     - i = awake gm (v + a3 v^3) into dp and out of dn, with v = V(rfp) - V(rfn)
   * - Tank
     - ``rt``, ``lt`` and ``ct`` in parallel from each of dp and dn to vdd
   * - Low-gain shunt
     - low (1 / rt_low - 1 / rt) / 2 from dp to dn, which brings the tank's
       resistance on each side to ``rt_low`` for a differential signal
   * - Coupling and quad bias
     - ``cc`` from the tank node to the quad node, ``rb`` from the quad node to
       awake ``vcm``, and ``cq`` from the quad node to vss
   * - Trim code
     - code = sum of 2^k b_k over k = 0 to 5, b_k = (1 + tanh((V(trim k) - V(vdd) / 2) / 2 vstep)) / 2
   * - Trim shift
     - each LO port is shifted by D = ``code_delay`` (code - 32) on lo90 and
       lo270 and by -D on lo0 and lo180, as V(lo) - D dV(lo)/dt
   * - LO drive
     - each gate follows awake [vlow + (vhigh - vlow)(1 + tanh((v - vth) / 2 vstep)) / 2]
       through one time constant ``tau``, v the shifted port, and each LO port is
       ``rlo`` to vss
   * - Switches
     - EKV channel, I = 2 n beta (m Ut)^2 [F(vp - V(b)) - F(vp - V(a))] from a
       to b, F(x) = ln^2(1 + exp(x / 2 m Ut)), vp = (V(g) - vt0) / n, for the
       eight switches of the I and Q quads
   * - Outputs and reference
     - ``rbleed`` from each baseband output to awake ``vcm``, ``rref`` from ibias
       to vss

In sleep the LNA has no transconductance and every gate is held at vss, so all
eight switches are off. The bias level falls to vss with the open divider. The
shunt sits across the tank as the PMOS of ``gain_step`` does, so it loads the
differential signal alone. The model holds no noise, no supply current and no
wake-up time. The baseband loads are the fixture's, not the model's.

Parameters
----------

.. list-table::
   :header-rows: 1
   :widths: 18 82

   * - Parameter
     - Block run that sets it
   * - rin, lin, cin
     - input impedance of the LNA with both quads held off through their real
       drivers, AC over 4.75 to 5.75 GHz: ``rin`` is half the real part at
       5.25 GHz, ``lin`` and ``cin`` the least-squares fit of half the
       imaginary part within 250 MHz of it
   * - gm
     - the same run: the LNA's current into the tank node, from the Y matrix of
       the tank and quad nodes (test currents into each) and the two node
       voltages under source drive, over the port voltage at 5.25 GHz
   * - rt, lt, ct
     - the tank's admittance from that Y matrix, its real part at 5.25 GHz and
       a least-squares fit of its imaginary part within 250 MHz
   * - rt_low
     - the AC runs once more with ``gain_low`` at vdd (``gain_low=1 tones=0``,
       which leaves out the two tones), the tank's resistance fitted as for
       ``rt``
   * - cc, cq, rb
     - the coupling and quad-node admittances of the same Y matrix, and the
       quad-node impedance at 1 MHz for ``rb``
   * - a3
     - two tones at 5.24 and 5.26 GHz, -25 dBm each, with the quads held off,
       read at the port and at the quad input (``bench/model/lna.sp``)
   * - beta, vt0, n, m
     - DC sweep of one switch of a quad, 10 mV across it, gate 0 to 1.4 V and
       node 0 to 1.2 V (``bench/model/switch.sp``), fitted over the upper half
       of the gate swing and vcm +- 0.3 V
   * - vlow, vth, tau, vhigh
     - one ``lo_amp`` and ``lo_driver`` driving two switch gates of a quad from
       the fixture's LO source, with a ``phase_trim`` bank across its port and
       an antiphase one, wired as the Q bank, at the centre code
       (``bench/model/lo.sp``)
   * - code_delay
     - the same run at codes 0 and 63: the move of the gate's delay between
       them over 63
   * - vcm, rref
     - the operating point of the held-off run

The bench fails unless ``rt_low`` lies below ``rt`` and the LNA's fitted
transconductance moves by at most 5 % between the two gain modes.

The LNA's tank current at each tone is the quad voltage over the transfer from
a tank test current to the quad voltage at that frequency, so the quads' and
the coupling's own response divides out. For i = g (v + a3 v^3) the lower
product is (3/4) g a3 V1^2 conj(V2). The bench keeps the size of that ratio and
the sign of its real part. A memoryless cubic would give a real a3, but the
transistors' product stands 29 to 80 degrees off the real axis, because the
bias network and the tank respond at the 20 MHz tone spacing. The angle is
printed as ``lna_a3_angle_deg``. Using the real part alone would shrink the
LNA's product by up to 15 dB and flatter the model.

The switch fit is a Levenberg-Marquardt fit of the EKV conductance at equal
source and drain voltage, 2 n beta m Ut ln(1 + e^z) / (1 + e^-z) with
z = (vp - v) / (2 m Ut), on the error relative to the on conductance at the gate
high and vcm. ``m`` widens the step between weak and strong inversion, because
a single slope factor could not follow both the strong-inversion slope against
the node voltage and the weak-inversion slope (64 mV a decade at ss_cold). The
bench fails if the fit misses by more than 20 % at the gate high within
vcm +- 0.2 V, and prints the miss as ``switch_fit_error_pct``.

``tau`` is the 10 to 90 % rise of the driver's gate over ln 9, and ``vth`` moves
both crossings of the port's trapezoid to give the gate's duty at half swing.
The driver's gate overshoots the supply by up to 90 mV after each rising edge,
so a gate level taken from its median left the model's switches 8 to 27 %
weaker on average than the real ones, and the model's conversion gain 0.75 to
0.87 dB high at tt and ff_cold. ``vhigh`` is therefore the level at which the
model's own gate waveform gives the fitted switch the same mean conductance
over an LO period, at vcm, as the driver's gate does.

The trim
--------

The Q bank, across lo90 and lo270, loads its ports with ``code`` units, and the
I bank, across lo0 and lo180, its ports with 64 - code, so each port's delay
moves by ``code_delay`` a code, the Q ports' up and the I ports' down. The model
shifts the Q ports by D = ``code_delay`` (code - 32) and the I ports by -D from
the centre code, where the LO drive was fitted. Each port's shift is
V(lo) - D dV(lo)/dt, held on an internal node ahead of the gate's threshold. On
the fixture's trapezoid this is exact while the threshold crossing stays on the
edge, that is while |D| stays below half the edge (10 ps) less vth over the
edge's slope, and the bench fails if the largest shift, at code 0, leaves that
room. For a sine at 5.2 GHz the shift's phase is atan(omega D) in place of
omega D, so at code 0 at tt each port moves by 9.91 in place of 10.01 degrees
(1 % short).

The other two forms that a continuous-time model allows did worse. A
first-order all-pass, (1 - s T / 2) / (1 + s T / 2), can only delay, so each
port would carry T = ``code_delay`` times its bank's units, 32 units at the
centre code. From the centre to code 0 it moves the I/Q lag at 5.2 GHz by
19.82 in place of 20.02 degrees on a sine, the same as the shift, but on the
fixture's trapezoid its first step the wrong way at each corner leaves 19.02
degrees (5 % short). These figures come from a step-by-step calculation of the gate
equation alone with the model's tt parameters from the run below. A change of
``tau`` would have to move the gate's half-swing crossing by 5.3 ps, which takes
7.7 ps on its 15.7 ps, and so would change the edge and the switches' mean
conductance with the code.

``code_delay`` is the move of the delay of the gate's fundamental behind the
source's, each over the last three LO periods of its code, from code 0 to code
63, over 63. The block's bank is wired as the Q bank, across the chain's port
and an antiphase port of its own, which drives a second ``lo_amp`` and
``lo_driver`` onto the quad's other gate pair. The run holds code 32 for 20 ns,
for the fit of the LO drive, then code 0 for 10 ns and code 63 for 20 ns. After
each switch the plates of the flipped units move between vss and vcm through
their 100 kohm holds, and 10 ns after the switch to code 63 the gate's delay lay
within 0.002 ps of its final value at tt and 0.05 ps at ss_cold, against moves
of 10.4 and 12.5 ps (the deck held at code 63 for 50 ns). The bench fails unless
the delay rises with the code.

The bench
---------

``bench/model.tcl`` is the command of the ``model`` bench in
``signoff/frontend.toml``. At each corner it writes its decks from
``$SIGNOFF_HEADER``, ``$SIGNOFF_NETLIST`` (the extracted ``lna_core`` and
``mixer_quad`` and the other leaves) and the levels above them, and runs, in
order:

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Deck
     - Run
   * - ``bench/model/switch.sp``
     - the switch sweep
   * - ``bench/model/lo.sp``
     - one LO chain and its antiphase at 5.225 GHz, 20 ns at code 32, then 10 ns
       at code 0 and 20 ns at code 63, the last three periods of each read
   * - ``bench/model/lna.sp``
     - the held-off AC runs in low gain
   * - ``bench/model/lna.sp``
     - the held-off AC runs and 60 ns of the LNA two-tone
   * - ``bench/model/chain.sp``
     - at tt only, the low-gain reference: the whole chain switching in low
       gain, one tone at 5.25 GHz and -35 dBm, 20 MHz above the LO, 10 ns of
       settling and one 50 ns period of the difference
   * - ``bench/model/chain.sp``
     - the transistor reference: the whole chain switching, tones 20 and 30 MHz
       above a 5.225 GHz LO at -35 dBm each, 30 ns of settling and one 100 ns
       period of the tone spacing
   * - ``bench/model/phase.sp``
     - at tt only, the trim's ends: the whole chain switching, one tone at
       5.25 GHz and -40 dBm, 40 MHz above the LO, code 0 from the operating point,
       read over one 25 ns period of the difference after 20 ns, then code 63
       from 45 ns, read after 15 ns more
   * - ``bench/model/tones.sp``
     - the model at the reference's stimulus, for its gain
   * - ``bench/model/tones.sp``
     - at tt only, the model at the low-gain reference's stimulus
   * - ``bench/model/phase.sp``
     - at tt only, the model at the trim's ends
   * - ``bench/compression.sp``
     - the model in the compression bench's stepped record, for its P1dB
   * - ``bench/model/tones.sp``
     - the model with tones 5 and 6 MHz above a 5.2445 GHz LO, at 30, 20 and
       10 dB below its P1dB, each over 30 ns and one 1 us period

The model runs use the benches' own fixture with ``circuit/frontend.spice`` left
out and a ``frontend`` subcircuit around the OSDI device in its place. The
two-tone sweep of the model runs at reltol 1e-3, which moved its products at
-80 dBc by 0.1 dB against 1e-4 and halves its time, with trapezoidal integration,
which took about a quarter off and moved the IIP3 by under 0.02 dB. Every model
run uses the Sparse solver, since with KLU the compression record on the model
stopped on a time step too small; the transistor decks use KLU.

Conversion gain is the mean of the two tones' I gains against e/2 over one whole
period of the spacing. In low gain it is the one tone's I gain against e/2 over
the last period of its difference frequency. The low-gain chain settles faster
than the reference, and against 30 ns of settling its gain at tt moved by
0.001 dB. The intercept fits lines to the lower tone and the lower product
against input power, fails unless their slopes are 1 and 3 within 0.15 and 0.3,
and then meets the two lines refitted with slopes of exactly 1 and 3.
The bench exits non-zero when a simulation reports an error or leaves no
output, or when a fit fails.

The trim's ends are read 40 MHz above the LO, so that a period of the difference
takes 25 ns and the record 85 ns. In a run with the tone 20 MHz above the LO and
50 ns windows, on the same circuits at tt, the transistors' phases read 0.12
degrees lower at code 0 and 0.29 degrees higher at code 63, the model's 0.25 and
0.28 degrees, and the record took 269 s of CPU in place of 187 s.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``iip3_dbm``
     - the model's input IIP3 per tone, tones 5 and 6 MHz above the LO (row iip3)
   * - ``gain_error_db``
     - model against transistor conversion gain at the reference's stimulus
       (row model_agreement)
   * - ``transistor_gain_db``, ``model_gain_db``
     - the two conversion gains
   * - ``transistor_iip3_dbm``, ``transistor_im3_dbc``
     - the transistors' single-point intercept at -35 dBm per tone, tones 20 and
       30 MHz above the LO, and their third-order product against the tones
   * - ``model_chain_iip3_dbm``
     - the model's single-point intercept at the same stimulus
   * - ``model_ip1db_dbm``, ``slope_fundamental``, ``slope_im3``
     - the model's P1dB and the fitted slopes of its sweep
   * - ``gain_low_transistor_db``, ``gain_low_model_db``, ``gain_low_error_db``
     - at tt only, the low-gain conversion gains on transistors and of the
       model, and their difference
   * - ``iq_phase_low_transistor_deg``, ``iq_phase_low_model_deg``
     - at tt only, the I/Q phase at code 0 on transistors and of the model
   * - ``iq_phase_high_transistor_deg``, ``iq_phase_high_model_deg``
     - the same at code 63
   * - ``lo_code_delay_fs``
     - the fitted ``code_delay``
   * - ``lna_*``, ``tank_*``, ``switch_*``, ``lo_*``, ``model_gate_high_v``
     - fitted parameters and the fits' checks

Each run leaves ``parameters.txt`` with the model card's values and
``two_tone.txt`` with the sweep (``pin_dbm fundamental_dbv im3_dbv``), which the
datasheet's two-tone plot reads.

Results
-------

From the ``signoff run signoff/frontend.toml`` inside the clean-clone ``.ci/run``
at commit 31f72c0 (2026-12-25), with ``lna_core`` and ``mixer_quad`` extracted
and the other leaves, the sleep devices and the gain step from their schematics.
The transistor columns come from the switching chain on transistors, the model
columns from the model with that corner's fitted parameters.

.. list-table::
   :header-rows: 1

   * - Corner
     - Gain, transistors
     - Gain, model
     - Gain error (row, at most 1 dB)
     - IIP3, model (row, at least -12 dBm)
     - IIP3, transistors, single point
     - Product, transistors
     - IIP3, model, single point
     - P1dB, model
   * - tt
     - 15.00 dB
     - 14.79 dB
     - 0.20 dB
     - -5.4 dBm
     - -1.1 dBm
     - -67.8 dBc
     - -4.3 dBm
     - -14.8 dBm
   * - ss_cold
     - 17.28 dB
     - 16.93 dB
     - 0.35 dB
     - -10.4 dBm
     - -9.6 dBm
     - -50.8 dBc
     - -10.8 dBm
     - -20.2 dBm
   * - ss_hot
     - 16.38 dB
     - 16.05 dB
     - 0.33 dB
     - -9.0 dBm
     - -8.9 dBm
     - -52.3 dBc
     - -9.6 dBm
     - -19.0 dBm
   * - ff_cold
     - 13.29 dB
     - 13.53 dB
     - 0.24 dB
     - -2.6 dBm
     - -0.7 dBm
     - -68.7 dBc
     - -1.5 dBm
     - -12.5 dBm

The fitted slopes of the sweeps lie between 0.985 and 0.987 for the tone and
2.986 and 3.014 for the product. The LNA's third-order term runs from -4.2/V^2
(ff_cold) to -6.8/V^2 (ss_hot), 47 to 77 degrees off the real axis, and the
switch fit misses by at most 8 % (ss_cold). The model bench took 239 s at
ss_cold in that run (from its first file to its last), most of it the
transistor reference.

With the mode pins
~~~~~~~~~~~~~~~~~~

From ``signoff sim signoff/frontend.toml model --corner tt`` on working trees
between commits acacd98 and b3be65b, while the sleep devices of the LO chain
were still changing, with ``lna_core`` and ``mixer_quad`` extracted and the LO
chain, the bias and ``gain_step`` from their schematics. In the clean-clone
``.ci/run`` of commit ac45f2c, with the final circuits, the model's IIP3 read
-5.3 dBm at tt and -10.4 dBm at ss_cold, and its gain error 0.11 dB at tt and
at most 0.42 dB (ss_hot).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - Transistors
     - Model
   * - Tank resistance, high gain (``tank_r_ohm``)
     - 145.1 ohm
     -
   * - Tank resistance, low gain (``tank_r_low_ohm``)
     - 15.6 ohm
     -
   * - Conversion gain, high gain, two tones
     - 15.00 dB
     - 14.89 dB
   * - Conversion gain, low gain, one tone at 5.25 GHz
     - -0.65 dB
     - -0.70 dB
   * - Gain error, high and low gain
     -
     - 0.11 and 0.04 dB
   * - IIP3 (row iip3)
     -
     - -5.3 dBm

The two gains are taken at different stimuli, so their difference of 15.7 dB is
only a rough figure for the gain step. Against the high-gain fit, the low-gain
fit moved the LNA's transconductance by -2.1 % (41.7 against 42.5 mS) and the
tank capacitance by +2.5 % (401 against 392 fF) at tt, and by -2.9 % and +2.8 %
at ff_cold. The model keeps the high-gain values in both modes.

The bench took 412 s of CPU at tt in a later run of the same tree, which printed
the same figures, and the bench of commit acacd98 took 250 s in a run beside it.
The low-gain runs took about 80 s of the difference, nearly all of it the
low-gain chain. The chain reference, with the mode circuits in place, took most
of the rest (188 s against 128 s of wall time).

The same working trees at the other corners, each in a ``signoff sim`` of its own, gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - rt_low
     - Gain, transistors
     - Gain, model
     - Gain error (row)
     - IIP3, model (row)
   * - ss_cold
     - 19.8 ohm
     - 17.28 dB
     - 16.93 dB
     - 0.35 dB
     - -10.4 dBm
   * - ss_hot
     - 21.5 ohm
     - 16.39 dB
     - 15.97 dB
     - 0.42 dB
     - -9.0 dBm
   * - ff_cold
     - 11.0 ohm
     - 13.24 dB
     - 13.52 dB
     - 0.28 dB
     - -2.6 dBm

With the phase trim
~~~~~~~~~~~~~~~~~~~

From the model bench at tt and ss_cold in the clean-clone CI run of commit
9e01dee (2026-12-26), with the differential ``phase_trim`` banks and their hold
lines, ``lna_core`` and ``mixer_quad`` extracted and
the other leaves, the banks and ``trim_complement`` from their schematics. The
delay per code comes from the schematic of the LO chain with its bank, the
transistor columns from the switching chain, and the model columns from the
model with that corner's fitted parameters.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure, tt
     - Transistors
     - Model
   * - Delay per code (``lo_code_delay_fs``)
     - 165.2 fs
     -
   * - I/Q phase, code 0
     - 59.70 deg
     - 60.65 deg
   * - I/Q phase, code 63
     - 119.55 deg
     - 116.69 deg
   * - Conversion gain, high gain, two tones
     - 14.88 dB
     - 14.78 dB
   * - Gain error (row model_agreement)
     -
     - 0.10 dB
   * - Conversion gain, low gain, one tone at 5.25 GHz
     - -0.72 dB
     - -0.74 dB
   * - IIP3 (row iip3)
     -
     - -5.4 dBm

At ss_cold the delay per code was 199.5 fs, the largest shift 6.4 ps, the gains
17.32 dB on transistors and 17.03 dB for the model (0.30 dB, row model_agreement)
and the model's IIP3 -10.6 dBm (row iip3).

At the record's 5.21 GHz LO the bank's delays alone move the I/Q phase by 19.8
degrees from the centre to code 0 and by 19.2 degrees to code 63. At the
baseband both the transistors and the model move about half as far again, since
the I and Q quads share the quad nodes and their overlapping gate pairs share
the current by their timing. The transistors' two ends lie 59.9 degrees apart,
the model's 56.0.

The bench took 456 s at tt in that CI run, from its first file to its last. On
the circuits of commit 3151e09 it took 836 s of CPU at tt (``/usr/bin/time``) on
a shared machine, and the bench of that commit without the trim's runs took 500
s on the same circuits up to its first model run, where its ports no longer
matched the fixture, and its model runs took about 77 s at commit eef7b14, about
577 s in all. The trim's runs added about 222 s: 187 s for the transistors'
record at both ends of the code, 2 s for the model's record, and 33 s on the LO
block, which took 38 s against 5 s before. The two-tone reference took 210 to
294 s in the three runs on those circuits.

Limits of the model
-------------------

The model's IIP3 is lower than the transistors' single-point intercept at every
corner, by about 1 dB at the slow corners and 4 to 5 dB at tt and ff_cold. Its
switches see an ideal gate, while the real gate is driven through the
``lo_driver``'s output resistance and follows the quad node through the
switch's gate capacitance, which lowers the swing of the overdrive. The
transistor reference's lower and upper products fall on the bins of the tones'
difference (10 MHz) and of the lower tone's second harmonic (40 MHz). Even-order
products cancel at the balanced output only as far as the circuit is balanced,
and these runs carry no mismatch. At tt and ff_cold the
transistors' product lies 70 to 80 dB below the tones, close to the record's
numerical floor, so their intercept there is a rough figure. The model holds no
memory at the tone spacing, so the LNA's product is carried by its size alone.

The model's I/Q phase moves unevenly with the trim: from 90 degrees at the
centre it moves 29.4 degrees down to code 0 and 26.7 up to code 63 at tt, so it
reads 0.9 degrees high at code 0 and 2.9 degrees low at code 63. Its gates rise
and fall through one time constant, while the driver's edge is nearly
symmetric. In runs of the model's phase deck with the tt parameters of the
model bench on the circuits of commit 3151e09, the model read 90.02 and 89.99 degrees with ``code_delay`` at 0, and
58.03 and 119.17 degrees with ``tau`` cut to 2 ps. The model's shift is also
linear in the code, while the bank's delay is not.

The model fault
---------------

``tests/faults/long_tank_resistors.patch`` draws both tank resistors 11 um long
instead of 1.1 um, 1.46 kohm in place of 177 ohm at tt. The chain still converts,
with 4 to 6 dB more conversion gain, so the quad nodes swing further and
the intercept falls. The fault is aimed at the row ``iip3_least``, the iip3 row
at ss_cold alone, where the model's IIP3 is least, so that it reruns the model
bench once rather than at every corner. In the fault run of the same ``signoff
run`` the model's IIP3 fell to -18.0 dBm at ss_cold, so the row misses by 6.0 dB.
In an earlier run of the fault at every corner, with the LO chain as first
built, it missed at all four (-13.5 to -17.6 dBm). A ``signoff sim`` of the
model bench at ss_cold, on a copy of the tree of the results with the mode pins
with the fault applied, gave an IIP3 of -16.9 dBm, and the low-gain tank still
fitted (``rt`` 541 ohm, ``rt_low`` 21.8 ohm).

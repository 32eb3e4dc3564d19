Design review
=============

The plan was reviewed before design work by reviewers who took no part in it and
worked concrete cases through it by hand. A second reading of the plan and the
specification added two cases (R-11 and R-12), and a reading of the layout and
model work before it started added R-13 to R-17. A review of the built front
end added DR-16 to DR-22; DR-18 to DR-20 concern the modes, and DR-21 the drawn
LO chain, which is not built yet and stands in ``signoff/pending``. A review of
the I/Q balance on mismatch samples that no design choice used added DR-23 to
DR-29, and a review of the I/Q phase trim before it was built added DR-30 to
DR-35. DR-36 was found on the built trim, and DR-37 on the built sleep state.
Each case below is covered by a bench or a run of the project, or is listed in
``signoff/pending`` until the part that covers it is built.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R-1
     - The noise estimate needs the quads held in one switching state, but every
       self-biased LO buffer sits near mid-rail in the operating point, so all
       eight switches conduct partly and short the quads.
     - high
     - As built, the driver chains resolve low from their trip points, so in
       the operating point all eight switches are off rather than partly on,
       and no switching state is held either way. The buffer is split into
       ``lo_amp`` and ``lo_driver``. The noise, match and
       stability benches pull the ``lo_driver`` inputs to a rail through 50 ohm,
       so one pair of each quad is on through the real drivers.
     - The noise bench prints the four gate voltages and fails unless the on
       gates are within 50 mV of vdd and the off gates within 50 mV of vss.
   * - R-2
     - A held estimate counts the IF noise of the quad bias resistors, which
       switching turns into common mode, and counts the on switches twice.
     - high
     - F_rf is taken from the per-device ``.noise`` contributions at the quad
       input without the switches and the baseband loads (Rb counted there, at
       RF). The switch term is 2 x 4kT R_on from the held operating point. Rb's
       IF noise is in neither term.
     - Known-answer tests of the contribution sums and of the estimate's
       arithmetic (``tests/contributions.test``, ``tests/noise.test``). The
       switching transient with seeded noise sources at tt is not built yet and
       is listed.
   * - R-3
     - With a 50 % duty four-phase LO each quad node always drives one I and one
       Q capacitor, a shunt of about 0.84 R_on per side. Switches sized for the
       lowest R_on leave about 0 dB of conversion gain.
     - high
     - Switches sized for R_on of 100 to 300 ohm (8 um, 150 ohm at tt) against a
       tank of 2.5 nH. With 20 ps LO edges the quad block bench reads a shunt of
       1.2 R_on, lighter than planned.
     - The conversion bench at every corner and band point, which also prints
       the LNA gain in place with the LO running (``lna_gain_db``).
   * - R-4
     - The noise budget did not close at its own floors (7.4 dB at ss_hot).
     - high
     - Conversion gain floor of 8 dB at the worst corner, switch term at most
       0.5, estimate at most 6 dB worst.
     - The noise bench at every corner and band point.
   * - R-5
     - The worst-corner gain column dropped the match loss and the band-edge loss
       of the capacitor corners.
     - medium
     - Both losses are budget lines of their own and the worst-corner gain floor
       is 8 dB.
     - The gain rows at every corner and band point.
   * - R-6
     - The MIM moves by 10 % between capacitor corners and detunes a high-Q tank
       by about 5 %.
     - low
     - Loaded Q of at most 3.5 at the highest-Q corner. With 177 ohm across each
       tank the loaded Q is 0.52 to 0.89 with the quads held (match bench on the
       extracted core, ``signoff run`` at all four corners).
     - The gain rows at ss_hot 5.35 GHz and ff_cold 5.15 GHz, and the loaded Q
       that the match bench prints (``q_loaded``). No loaded Q is taken with the
       quads switching, because the tank bounds it without them: 177 ohm in
       parallel with the coil's own 825 ohm (Q = 10, 82.5 ohm of reactance) is
       146 ohm, a loaded Q of 1.8 with the quads removed, and any quad load
       only lowers it.
   * - R-7
     - After a supply ramp the quad and baseband nodes start far from vcm and
       drain only through Rb. A start-up figure that watched only the buffers
       would miss it.
     - medium
     - The start-up figure covers the receiver: drivers switching, the I tone
       within 1 dB of settled, the quad nodes within 20 mV of vcm. Rb is 5 kohm,
       so (Rb + 2 R_vcm)(Cc + 6 pF) is about 75 ns.
     - The startup bench at every corner.
   * - R-8
     - An IIP3 fitted from the compression sweep restates P1dB.
     - low
     - The model's third-order terms come from short block runs at the same
       corner: a two-tone run of the LNA with the quads held off, and a DC
       sweep of one switch against gate and node voltage.
     - The model bench prints the model's IIP3 from its own two-tone sweep
       beside the transistors' single-point intercept of the switching chain,
       at every corner.
   * - R-9
     - CI time once the core is drawn and simulated finger by finger.
     - high
     - Compression as one stepped record at a 20 MHz IF, G_c from a 50 ns record,
       every bench timed.
     - CPU time of each bench at tt on the extracted core in the README's bench
       table, with the CPU total of the whole ``signoff run`` and the wall time
       of ``.ci/run`` on a clean clone.
   * - R-10
     - The specification asks for an own script that measures LU.b and the
       wide-metal spacing.
     - low
     - Not written. Both rules are in the kit's KLayout deck that signoff runs
       on every drawn block, and the project writes no second copy of a check
       that signoff makes.
     - signoff's drc check in ``signoff/lna_core.toml`` and
       ``signoff/mixer_quad.toml``, which runs the kit's deck on both drawn
       cells in every CI run.
   * - R-11
     - No port, cell or block supplies vcm. A bench that drives it from an ideal
       source passes every row while the delivered IP has nothing that sets it.
     - high
     - ``lna_bias`` holds a rppd divider from vdd with a MIM decoupling cap and
       about 2 kohm Thevenin resistance. vcm is 0.30 V at tt, 0.27 V at ss (1.08
       V) and 0.33 V at ff_cold (1.32 V), ratiometric to vdd. The filter that
       follows must accept that common mode.
     - Every bench runs with the internal vcm. The project's own row vcm_level
       holds vcm, read by the startup bench at the end of its record, within 0.2
       to 0.4 V at every corner.
   * - R-12
     - An IIP3 whose third-order term comes from the LNA alone leaves out the
       quads, whose resistance moves with the node swing and which carry most of
       the LNA's load conductance.
     - medium
     - The quads are switches of their own in the model, each an EKV channel
       whose conductance follows its gate and both of its node voltages, fitted
       to a DC sweep of one extracted switch. The LNA's term is read with the
       quads held off, so that the switches' nonlinearity is not counted twice.
       The whole chain switching, with its real drivers and 3 pF loads, is the
       reference for the model's gain.
     - The model bench at every corner, and the model fault (long tank
       resistors), which lowers the model's IIP3 by 8 to 13 dB.
   * - R-13
     - The extracted core is simulated finger by finger, each RF finger a
       non-quasi-static device. The first sizing (224 fingers of 2 um) would
       have cost about eleven times the schematic, and the start-up run would
       have passed signoff's 30-minute limit for one run.
     - high
     - The core was drawn and priced on a 30 ns slice of the conversion bench
       before its sizing was fixed. 12 input and 16 cascode fingers of 8 um a
       side cost 4.2 times the schematic, so the input pair became 8 fingers of
       9 um and the cascodes 8 of 16 um (32 fingers in all, 2.7 times). The
       conversion bench moved to a 20 MHz IF over 100 ns and the start-up
       record to 400 ns.
     - The README's bench table, with every bench timed at tt on the extracted
       core.
   * - R-14
     - A model whose only nonlinearity is fitted to the chain's own two-tone
       run restates that run.
     - medium
     - The model's nonlinearity must come from block runs (the LNA with the
       quads held, one held switch swept at DC), with the chain's two-tone run
       at 20 and 30 MHz as the transistor reference.
     - Not built yet (the model), listed.
   * - R-15
     - A model fault that starves the LNA can end in a failed fit or an IM3
       below the floor, which counts as no catch.
     - medium
     - The model fault is chosen by trial so that the bench completes and the
       row is missed by 3 dB or more.
     - Not built yet (the model fault), listed.
   * - R-16
     - A crossing kept as a new corner of ``signoff/frontend.toml`` makes every
       locked row binding at a corner that the specification does not name.
     - medium
     - The crossings are corners of ``bench/crossings.toml``, outside
       ``signoff/``, run by ``make crossings``. A failing case would be kept as
       a row on an existing corner with ``at``, or in a small configuration of
       its own. None failed.
     - The crossings run recorded in ``doc/crossings.rst``.
   * - R-17
     - The own script for LU.b and the wide-metal spacing is never written, and
       the seeded-noise transient that checks the noise estimate is in no
       piece of work.
     - low
     - The script stays unwritten for the reason given in R-10, stated in the
       README. The noise cross-check stays listed until it is built.
     - The README, and ``signoff/pending``.
   * - DR-16
     - With each LO phase 3 dB weak (0.633 V EMF) the front end stopped
       converting at ss_cold (-71.0 dB to I, 7.10 mA): each DC-coupled inverter
       of the LO chain had a gain near 1 at 5.25 GHz there, and the quad gates
       stayed low.
     - high
     - A class-A input stage biased from a replica, then stages coupled through
       MIMs and self-biased (design notes, LO drive margin). A row holds the
       gain at band centre with the LO 3 dB weak at every corner.
     - The ``lo_margin`` row: the conversion bench with at = {lo_emf = 0.633}
       at every corner.
   * - DR-17
     - Drawing the LO chain would break the CPU budget, and the modes add about
       30 CPU minutes too.
     - high
     - CPU targets for each step: under 115 CPU minutes for everything that CI
       runs once the LO chain is mended, under 140 with the modes and under 170
       with the rest drawn; each tolerance or record change checked at the
       bench's worst corner (design notes, CPU budget of the mended chain).
     - The README's bench table and the clean-clone CI time.
   * - DR-18
     - A gain step read from an AC run with the quads held understates the step
       in use, because held quads load each tank side with R_on / 2 and
       switching ones with about 0.84 R_on; a 6.4 ohm shunt read 18.9 dB held
       and 21.2 dB in use.
     - medium
     - The step comes from the switching chain. One deck runs the conversion
       record at band centre in high and then in low gain and prints the
       difference, and the low-gain I/Q phase comes from the same record.
     - The ``gain_step`` and ``function_low_gain`` rows, the ``gain_step``
       bench at every corner.
   * - DR-19
     - A shunt across the tank cannot lift the low-gain P1dB past the input
       pair's own limit, estimated near -10 dBm at ss_hot from the fitted
       third-order term.
     - medium
     - The pair's own P1dB was measured first with the quads held and a 25 ohm
       bench resistor across the drains (``pair_compression``): -7.2 dBm at
       ss_cold and -7.5 dBm at ss_hot (schematic LO chain and bias, extracted
       core). With 4.5 dB of room to the -12 dBm row the step stays a shunt
       across the tank (design notes, Low-gain mode).
     - The ``ip1db_low_gain`` row, the ``compression_low`` bench at its least
       corner, and the four-corner run in the design notes.
   * - DR-20
     - The sleep figure counted only vdd, while the bench's ideal reference kept
       flowing through a pull-down to vss: 100 uA, 20 times the row, with the
       input gates lifted 100 mV.
     - medium
     - In sleep the mirror's diode connection opens (a PMOS with no DC
       current), so the reference has no path, and a PMOS mirror from vdd
       stops. The sleep and wake benches feed ``ibias`` from such a mirror,
       and the sleep figure adds the current into ``ibias`` to vdd's. The
       mirror gate's pull-down is about 150 ohm, under 300 ohm for 30 mV at
       100 uA.
     - The ``sleep_current`` row at every corner and ``sleep_current_hot`` at
       ff_cold and 85 C, the ``sleep`` bench.
   * - DR-22
     - Under mismatch the I/Q phase spread to 84.3 to 94.5 deg (sigma 3.5 deg)
       in 8 fixed-seed samples at tt, so the image rejection fell under 30 dB
       in three of them. The quad gates' skew (sigma 2.1 deg) set it, most of
       it from the DC-coupled driver stages.
     - high
     - Stages coupled through MIMs and self-biased at their own trip points,
       with more gate area where the edges are slow (design notes, I/Q balance
       under mismatch). The 25 % duty LO was tried later (DR-23 to DR-26).
     - The ``image_rejection`` row (samples = 8 at tt), computed by
       ``iq::image_rejection_db``; ``make skew`` for the gate trace.
   * - DR-23
     - The I/Q balance held only on the samples that the chain was tuned on:
       80 new samples at tt read an image rejection from 25.3 dB up, 16 of
       them under 30 dB, and an RMS phase error of 2.4 to 2.8 deg.
     - high
     - The phase error is judged on a seed written down before its run and used
       for no choice (design notes, I/Q balance on samples not used for
       design). The bound of at most 1.2 deg is out of reach after three
       recorded attempts and stands in ``signoff/pending`` with its best
       figure. The CI row keeps its 8 fixed samples as a guard.
     - ``make skew SEED=2712 SAMPLES=64``: RMS 2.85 deg, bound 3.34 deg,
       11 samples under 30 dB before the modes; RMS 2.75 deg, bound 3.22 deg,
       16 samples under 30 dB with the sleep footers; RMS 2.35 deg, bound
       2.76 deg, 8 samples under 30 dB with the input stage header. The
       ``image_rejection`` row at tt, which three of its 8 samples now miss;
       it lists the records of the three attempts under ``out_of_reach``.
   * - DR-24
     - A 25 % duty chain could not pass the start-up figure, whose ready
       condition asked every driver output for 45 to 55 % duty.
     - high
     - The locked start-up row now reads the duty on each 50 % phase of the
       chain. The chain kept its 50 % gates, so those are the gates themselves
       and the start-up check reads them as before.
     - The ``startup`` row at every corner.
   * - DR-25
     - At 25 % duty the I/Q error comes from the chains' pulse-width errors and
       the gate inputs' trip offsets, which a trace of pulse centres does not
       measure.
     - high
     - The conversion bench writes the rising and falling crossings of every
       stage of the four chains and of the quad gates (``edges.txt``), and
       ``make skew`` prints the 50 % figure and the 25 % figure of each stage and
       each stage's rise and fall sigma.
     - ``tests/stats.test`` and ``tests/skew.test`` (known-answer edges of both
       figures, broken and missing traces); the report run.
   * - DR-26
     - A 25 % quad shunts the tank more lightly and would lower the input P1dB at
       ss_cold to about -21.1 dBm.
     - high
     - The 25 % LO was tried and not taken: two-input gates do not form a
       quarter-period pulse at the slow corners, and series switches did not
       cancel the chains' delays. The tank and the quads are unchanged.
     - The ``ip1db`` row at every corner and ``iip3_least``.
   * - DR-27
     - Gate area alone cannot reach the target inside the supply row.
     - medium
     - Priced as longer channels, because the kit's L offset of 2 nm per
       instance sets most of the skew and does not shrink with area: a third off
       the gate skew for 0.8 mA, but the gates at ss_hot then fall under the
       start-up figure's 90 % swing. Not taken.
     - The ``supply_current`` row; the design notes' tables.
   * - DR-28
     - 32 samples cannot judge 1.2 deg: the 95 % interval of a sample sigma from
       31 degrees of freedom is 0.75 to 1.25 times the true value.
     - medium
     - The target is the one-sided 95 % upper bound of the RMS about 90 deg from
       n samples, with n degrees of freedom; the report run takes 64 samples.
     - ``stats::rms_bound`` and its tests against textbook chi-square
       quantiles (an RMS of 0.95 deg from 32 samples bounds at 1.20 deg).
   * - DR-29
     - At 25 % duty the held noise estimate would undercount the switch term.
     - low
     - The chain kept its 50 % gates, so each baseband output still conducts for
       the whole period and the estimate's arithmetic is unchanged.
     - The noise rows at every corner.
   * - DR-30
     - A trim on a node inside the LO chain needs about 1 fF a step, under the
       smallest MIM that the kit's generator draws, and switches in series with
       larger units leave their off capacitance on the node.
     - high
     - The trim sits on the LO ports, where a step is about 6 fF of I/Q
       difference. The unit is a 2 um MIM, the generator's smallest, with a 1 um
       switch; a bank with every unit off loads each port with 34 fF at tt.
     - ``trim_bank`` (block run of a Q and an I bank at every code); the
       ``lo_margin`` and ``ip1db`` rows at the centre code, and ``make
       trim-sweep`` at the lowest and highest codes.
   * - DR-31
     - The delay per femtofarad spreads by 1.6 over corners and drives, so five
       bits may not give both the step and the reach.
     - medium
     - Six bits: the step is sized where the delay per code is largest and the
       reach where it is least.
     - ``iq_trim_reach`` at ss_hot with each phase 3 dB weak, the least of the
       eight cases; ``make trim-sweep`` (every code, four corners, both drives,
       largest step and the sign of every step).
   * - DR-32
     - A small switch between a swinging node and a capacitor follows one edge
       only, and a floating bottom plate can forward-bias its junction.
     - medium
     - Each switch sits between the two bottom plates of its weight, which swing
       in antiphase about a virtual ground. The plates are held through 100 kohm
       at vss while the weight is on and at vcm while it is off, so no hold
       carries DC.
     - ``trim_bank``; the conversion record at every code of ``make
       trim-sweep``, whose I and Q gains stay within 0.1 dB.
   * - DR-33
     - The search of 2 or 3 records in each of 8 samples, the reach row and the
       trim's devices in every transient break the CPU budget.
     - medium
     - One command bench a sample reads the centre code for the untrimmed row
       and searches from it, so the untrimmed row's 8 conversion runs go; the
       reach row switches its three codes inside one record.
     - The README's CPU figure from two clean-clone runs.
   * - DR-34
     - With the Q banks on the code and the I banks on its complement, the centre
       code leaves half a step between them.
     - low
     - The I bank carries one fixed unit that is always on, so the Q ports carry
       2 code - 64 units more than the I ports and code 32 loads all four alike.
     - ``trim_bank`` (Q minus I at code 32 is 0.06 unit at tt); the conversion
       bench at the centre code reads 90.0 deg at every corner (``function``).
   * - DR-35
     - A capacitor on a node inside the chain is no delay where the chain is
       weakest, so a search there finds no code or the wrong one.
     - high
     - The trim sits on the LO input ports, where the 50 ohm source and the
       bank make a delay that the limiting chain passes on at every swing.
     - ``iq_trim_reach`` with the LO 3 dB weak; ``make trim-sweep`` at both
       drives.
   * - DR-36
     - An off switch's plates, held at vdd, ride the LO swing to 1.88 V at
       ff_cold with +3 dBm, over the kit's 1.6 V rating.
     - high
     - Off plates held at vcm, on plates at vss.
     - ``lo_device_voltage``, every corner, both drives.
   * - DR-37
     - In sleep the LO rides on the lo_amp_core input gate above vdd, 2.07 V
       to the substrate at ff_cold with +3 dBm.
     - high
     - A header over the input stage lets its gate sit at vss.
     - ``lo_device_voltage_sleep``, every corner, both drives.

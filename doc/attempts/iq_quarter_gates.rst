I/Q balance attempt: a 25 % LO from gates
=========================================

The target is the one-sided 95 % upper bound of the RMS I/Q phase error about
90 deg at tt and 5.25 GHz, at most 1.2 deg, which the ``image_rejection`` row's
8 samples need in order to hold by design rather than by chance (design notes,
I/Q balance on samples not used for design). The chain as built reads 3.34 deg
there (3.22 deg with the sleep footers). This attempt was run on the tuning
seeds and in LO-only working decks, which are not kept in the project.

A 25 % duty LO from two-input gates in each ``lo_driver`` removes the chains'
delays from the I/Q error, but the gates cannot form a quarter-period pulse at
the slow corners. A chain of inverters (2/4 um at its start) with a fan-out of
four switches in 26 ps at tt and 40 ps at ss_cold (1.08 V, -20 C), with edges of
34 and 43 ps, while a quarter period at 5.35 GHz lasts 46.7 ps. LO-only runs, the LO
at 0 dBm:

.. list-table::
   :header-rows: 1

   * - Gate of the two phases
     - LO current at tt
     - Quad gate swing, tt
     - Quad gate swing, ss_cold
   * - NOR of the drives, series PMOS of 28 um
     - about 1 mA more than built (front end 12.0 mA against 11.0 mA)
     - 0.87 V at 24.5 % duty (front end)
     - not run
   * - NAND of the drives of the opposite chains and an inverter, 9/18 um last lo_amp stage
     - 6.1 mA
     - 1.15 V at 32 % duty
     - under 0.03 V
   * - NAND and inverter after a 50 % inverter on each chain
     - 6.7 mA
     - 1.03 V at 27 % duty
     - 0.19 V
   * - transmission gate from a 50 % square, with both pulse edges taken from rising edges
     - 9.3 mA
     - 1.13 V at 28 % duty
     - 0.64 V
   * - the same with every stage after lo_amp half again as large
     - 12.6 mA
     - 1.19 V at 29 % duty
     - 0.36 V

At tt the NOR gate's pulses also left the Q outputs settling through a slow
mode of about 14 ns after the tone started, because the half-swing gates kept
the switches' resistance high.

Not taken: no gate form made a quarter-period pulse at ss_cold.

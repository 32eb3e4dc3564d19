I/Q balance attempt: the 50 % chain sized against the L offset
==============================================================

The target is the one-sided 95 % upper bound of the RMS I/Q phase error about
90 deg at tt and 5.25 GHz, at most 1.2 deg, which the ``image_rejection`` row's
8 samples need in order to hold by design rather than by chance (design notes,
I/Q balance on samples not used for design). The chain as built reads 3.34 deg
there (3.22 deg with the sleep footers). This attempt was run on the tuning
seeds and in LO-only working decks, which are not kept in the project.

The 50 % chain sized against the mismatch that dominates. The kit draws the
L and W offsets of a device once per instance, 2 nm of L whatever its width,
and that term sets most of the skew: in 32 LO-only samples the gate skew sigma
fell from 1.32 to 0.70 deg with it set to zero. Longer channels in the later
stages take it down, at the cost of the drive margin at ss_hot. Gate skew sigma
over the same 64 LO-only samples:

.. list-table::
   :header-rows: 1

   * - Chain
     - Gate skew sigma
     - LO current at tt
     - Gates at ss_hot, LO 3 dB weak
   * - built
     - 1.60 deg
     - 4.75 mA
     - -0.04 to 1.09 V, 51.5 % duty
   * - third stage 8/16 um at 0.2 um, driver 11/19 um at 0.18 um
     - 1.18 deg
     - 5.45 mA
     - 0.05 to 0.89 V, 45.9 %
   * - the same with the input stage at 0.18 um
     - 1.03 deg
     - 5.53 mA
     - 0.05 to 0.91 V, 45.8 %
   * - the same with the second and third stages a quarter wider
     - 1.05 deg
     - 6.09 mA
     - 0.03 to 0.93 V, 45.5 %
   * - every stage at 0.26 to 0.3 um
     - 0.83 deg
     - 5.76 mA
     - not run

Even with the LO at 0 dBm the longer channels leave the gates at ss_hot under
the 90 % swing of the start-up figure (0.02 to 0.98 V at 1.08 V for the first
of them). Writing every device of the chain finger by finger, so that each
finger draws its own L offset as it will once the chain is drawn and extracted,
read a gate skew sigma of 0.87 deg and a phase error sigma of 1.40 deg (RMS
1.49 deg) on ``--seed 101``, still above the target, with about twice the
transistor instances of the front end. Its conversion run without mismatch took
138 s on the wall against 87 s for the built chain, both beside other runs.

Smaller switches lower the slope, because the RF node then loads the I and Q
capacitors less: with a deliberate gate skew of 2.65 deg (no mismatch,
schematic) the I/Q phase moved by 3.8 deg with the 8 um switches, about 3.1 deg
with 4 um and 4.6 deg with 16 um. 4 um switches would read about 600 ohm at
ss_cold, outside the quad's own on-resistance row.

Not taken: the longer channels cost the drive margin at ss_hot, and the chain written finger by finger still missed the target.

I/Q balance attempt: 25 % conduction from series switches
=========================================================

The target is the one-sided 95 % upper bound of the RMS I/Q phase error about
90 deg at tt and 5.25 GHz, at most 1.2 deg, which the ``image_rejection`` row's
8 samples need in order to hold by design rather than by chance (design notes,
I/Q balance on samples not used for design). The chain as built reads 3.34 deg
there (3.22 deg with the sleep footers). This attempt was run on the tuning
seeds and in LO-only working decks, which are not kept in the project.

A 25 % conduction from two series switches in each quad branch, one gated by
its own 50 % phase and one by the phase a quarter period ahead, keeps the 50 %
chain and converts at every drive, but its windows overlap at the soft gate
edges. On ``--seed 101`` (16 samples, every block from its schematic, the
driver doubled to 16/28 um) it read 19.4 dB of gain at tt and a phase error
sigma of 2.09 deg, against 2.65 deg for the built chain, and the error followed
the gate skew with a slope of -1.14. Chains 90 and 270 delayed together by 3 fF
on their drive nodes (a gate skew of 1.58 deg with the complementary pairs
still aligned) moved the I/Q phase by -1.50 deg with the own switch at the RF
node and by -0.75 deg with it at the baseband, where the window model predicts
no change. It was not taken: it doubles the quad's devices and its gate load
for a quarter off the sigma.

Not taken: a quarter off the sigma for twice the quad.

Crossings
=========

The specification's ranges (sg13_lv devices, 1.08 to 1.32 V, -20 to 85 C, kit
resistor and capacitor corners) allow more combinations than the four sign-off
corners. Each block's shortest bench was run once, outside CI, at four of them:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - Resistors and capacitors
     - Nearest sign-off corners
   * - ss_low_cold
     - ss
     - 1.08 V
     - -20 C
     - typical
     - ss_cold (wcs passives)
   * - ff_low_hot
     - ff
     - 1.08 V
     - 85 C
     - typical
     - ff_cold (transistors), ss_hot (supply and temperature)
   * - ss_bcs
     - ss
     - 1.2 V
     - 27 C
     - bcs
     - tt (supply and temperature), ss_cold (transistors)
   * - ff_wcs
     - ff
     - 1.2 V
     - 27 C
     - wcs
     - tt (supply and temperature), ff_cold (transistors)

The crossings are corners of their own configuration, ``bench/crossings.toml``,
which lists the same cells and benches as ``signoff/frontend.toml`` and includes
no limits. It is kept out of ``signoff/`` because CI runs every configuration
there, and a corner in one of them would make every locked row binding at a
corner that the specification does not name. It is run by::

    make crossings

which calls ``signoff sim bench/crossings.toml BENCH`` for the ``op``,
``lna_block``, ``lo_block``, ``quad_block``, ``match`` and ``stability`` benches
and writes the printed figures to ``build/crossings.log`` (each run's deck and log
under ``build/signoff/crossings.sim.BENCH/``). The run recorded here was made on
2026-12-24 (02:17 UTC by the machine's clock) on the schematic with estimated wire
loads, since neither ``lna_core`` nor ``mixer_quad`` is drawn yet. It took 49 s on
the wall and 172 s of CPU. The sign-off corners beside it come from
``signoff sim signoff/frontend.toml BENCH`` of the same benches on the same
circuit, run right after it.

Results
-------

Every bench completed at every crossing, and no figure falls outside a row of the
specification or of the project:

- The operating point converges without the transient fallback everywhere
  (``op_direct = 1``).
- vcm is 0.270 V at both low-supply crossings and 0.300 V at 1.2 V, inside the
  0.2 to 0.4 V of the ``vcm_level`` row. It follows the supply, not the
  transistors.
- The LO buffer keeps a duty of 50.16 to 50.42 % and swings 1.21 V or more at
  1.08 V. Its self-bias loop keeps 70 to 81 degrees of phase margin against the
  45 degree row.
- The LNA's least mu factor is 1.11 to 1.17 (row: at least 1), at the 100 MHz
  end of the sweep as at the sign-off corners. ss_bcs is the lowest, 0.005 below
  tt.
- S11 is -11.3 dB at worst (ss_bcs), against -7 dB, and beside -11.6 dB at
  ss_hot.
- The quads keep their 90.0 degree I/Q phase. R_on runs from 132 ohm (ff_wcs) to
  298 ohm (ss_low_cold, equal to ss_cold), inside the 99 to 298 ohm of the
  sign-off corners.
- M1 keeps 0.369 V of drain voltage at ss_low_cold, the same as at ss_cold.

No block was changed for the crossings, and no row was kept from them. Figures
that no row judges are printed as the benches print them, in SI units unless the
name says otherwise.

Operating point (op)
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``idd_ma``
     - 5.436
     - 7.5017
     - 6.2385
     - 8.147
     - 7.0251
     - 5.4268
     - 5.8188
     - 9.1109
   * - ``vcm_v``
     - 0.27048
     - 0.27006
     - 0.30076
     - 0.29997
     - 0.30033
     - 0.27014
     - 0.26976
     - 0.33109
   * - ``drive_v``
     - 0.54364
     - 0.55983
     - 0.60627
     - 0.61742
     - 0.6135
     - 0.54364
     - 0.54758
     - 0.67846
   * - ``gate_v``
     - 1.5632e-09
     - 9.5691e-05
     - 1.8694e-08
     - 1.3018e-05
     - 6.3252e-07
     - 1.5632e-09
     - 3.7241e-07
     - 2.5747e-06
   * - ``bb_offset_mv``
     - 2.6694e-05
     - 0.0015413
     - 4.1186e-05
     - 0.0013611
     - 0.00023891
     - 3.3427e-05
     - 0.00038899
     - 0.0006937
   * - ``vds_m1_v``
     - 0.36924
     - 0.4994
     - 0.49182
     - 0.582
     - 0.53599
     - 0.36924
     - 0.40878
     - 0.66902
   * - ``op_direct``
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1

LNA block (lna_block)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``idd_ma``
     - 5.3258
     - 5.9934
     - 5.7252
     - 6.1848
     - 5.9307
     - 5.3166
     - 5.4548
     - 6.4009
   * - ``vds_m1_v``
     - 0.36924
     - 0.4994
     - 0.49182
     - 0.582
     - 0.53599
     - 0.36924
     - 0.40878
     - 0.66902
   * - ``vcm_v``
     - 0.27048
     - 0.27006
     - 0.30076
     - 0.29997
     - 0.30033
     - 0.27014
     - 0.26976
     - 0.33109
   * - ``s11_db``
     - -13.16
     - -14.004
     - -11.501
     - -15.832
     - -13.373
     - -13.699
     - -11.612
     - -15.298
   * - ``gain_db``
     - 14.807
     - 14.414
     - 14.729
     - 15.228
     - 14.952
     - 14.889
     - 14.09
     - 15.504
   * - ``gain_lo_db``
     - 14.909
     - 14.531
     - 14.785
     - 15.388
     - 15.059
     - 15.02
     - 14.19
     - 15.616
   * - ``gain_hi_db``
     - 14.664
     - 14.257
     - 14.632
     - 15.03
     - 14.804
     - 14.717
     - 13.949
     - 15.352
   * - ``f_rf_db``
     - 2.2021
     - 2.9155
     - 2.5428
     - 2.4406
     - 2.4988
     - 2.1829
     - 2.9831
     - 2.1215
   * - ``f_rf_check_db``
     - 2.2021
     - 2.9155
     - 2.5428
     - 2.4406
     - 2.4987
     - 2.1829
     - 2.9831
     - 2.1215
   * - ``zpk``
     - 143.22
     - 141.44
     - 139.07
     - 145.3
     - 142.33
     - 146.42
     - 145.63
     - 138.67
   * - ``flo``
     - 3.6202e+09
     - 3.5781e+09
     - 3.7105e+09
     - 3.5014e+09
     - 3.5982e+09
     - 3.5317e+09
     - 3.5187e+09
     - 3.6889e+09
   * - ``fhi``
     - 9.0128e+09
     - 9.0294e+09
     - 9.7074e+09
     - 8.4393e+09
     - 9.0206e+09
     - 8.4501e+09
     - 8.467e+09
     - 9.6823e+09
   * - ``q_loaded``
     - 1.0593
     - 1.0427
     - 1.0008
     - 1.1009
     - 1.0507
     - 1.1107
     - 1.1031
     - 0.99716
   * - ``zout_dm_re_min``
     - 5.372
     - 5.4389
     - 6.5842
     - 4.5032
     - 5.4123
     - 4.4951
     - 4.5865
     - 6.4218
   * - ``zout_cm_re_min``
     - 5.7273
     - 5.7842
     - 7.0402
     - 4.7854
     - 5.7659
     - 4.7733
     - 4.8469
     - 6.9075
   * - ``zin_cm_re_min``
     - 47.297
     - 46.185
     - 48.264
     - 46.556
     - 47.361
     - 46.907
     - 46.602
     - 48.12
   * - ``zin_dm_re_min``
     - 94.594
     - 92.37
     - 96.529
     - 93.113
     - 94.722
     - 93.814
     - 93.203
     - 96.239

LO buffer block (lo_block)
~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``idd``
     - 0.00079542
     - 0.0010062
     - 0.00099635
     - 0.0011413
     - 0.0010791
     - 0.000804
     - 0.00080938
     - 0.0012654
   * - ``vmax``
     - 1.1803
     - 1.1496
     - 1.2991
     - 1.28
     - 1.2896
     - 1.18
     - 1.1586
     - 1.4079
   * - ``vmin``
     - -0.10338
     - -0.058055
     - -0.085825
     - -0.064611
     - -0.072785
     - -0.10339
     - -0.079873
     - -0.067891
   * - ``vinpp``
     - 0.86924
     - 0.86713
     - 0.87985
     - 0.85984
     - 0.86948
     - 0.86747
     - 0.87069
     - 0.86529
   * - ``t10r``
     - 5.0928e-09
     - 5.0494e-09
     - 5.0728e-09
     - 5.0368e-09
     - 5.0535e-09
     - 5.0931e-09
     - 5.09e-09
     - 5.025e-09
   * - ``t90r``
     - 5.127e-09
     - 5.0751e-09
     - 5.1007e-09
     - 5.0583e-09
     - 5.0786e-09
     - 5.1275e-09
     - 5.1262e-09
     - 5.0429e-09
   * - ``t90f``
     - 5.1887e-09
     - 5.1453e-09
     - 5.1688e-09
     - 5.1327e-09
     - 5.1499e-09
     - 5.1887e-09
     - 5.1857e-09
     - 5.1208e-09
   * - ``t10f``
     - 5.2169e-09
     - 5.1673e-09
     - 5.1914e-09
     - 5.1505e-09
     - 5.17e-09
     - 5.217e-09
     - 5.2156e-09
     - 5.1354e-09
   * - ``duty``
     - 0.50157
     - 0.50367
     - 0.5042
     - 0.50262
     - 0.50525
     - 0.49948
     - 0.5
     - 0.50262
   * - ``idd_ma``
     - 0.79543
     - 1.0062
     - 0.99635
     - 1.1413
     - 1.0791
     - 0.804
     - 0.80938
     - 1.2654
   * - ``swing_v``
     - 1.2837
     - 1.2076
     - 1.3849
     - 1.3446
     - 1.3624
     - 1.2834
     - 1.2385
     - 1.4758
   * - ``duty_pct``
     - 50.157
     - 50.367
     - 50.42
     - 50.262
     - 50.525
     - 49.947
     - 50
     - 50.262
   * - ``tr_ps``
     - 34.201
     - 25.704
     - 27.977
     - 21.479
     - 25.083
     - 34.42
     - 36.26
     - 17.98
   * - ``tf_ps``
     - 28.245
     - 21.965
     - 22.549
     - 17.773
     - 20.124
     - 28.388
     - 29.86
     - 14.655
   * - ``vin_pp_v``
     - 0.86924
     - 0.86713
     - 0.87985
     - 0.85984
     - 0.86948
     - 0.86747
     - 0.87069
     - 0.86529
   * - ``unity``
     - 1.4084e+08
     - 3.5486e+08
     - 3.0996e+08
     - 2.9756e+08
     - 3.0948e+08
     - 1.198e+08
     - 1.9254e+08
     - 4.6532e+08
   * - ``phaseu``
     - -99.069
     - -105.92
     - -102.77
     - -109.88
     - -107.72
     - -101.77
     - -103.85
     - -108.55
   * - ``pm_deg``
     - 80.931
     - 74.077
     - 77.225
     - 70.124
     - 72.276
     - 78.233
     - 76.149
     - 71.446
   * - ``loop_ugf_mhz``
     - 140.84
     - 354.86
     - 309.96
     - 297.56
     - 309.48
     - 119.8
     - 192.54
     - 465.32
   * - ``loop_gain_dc``
     - 19.531
     - 15.285
     - 18.179
     - 16.604
     - 17.195
     - 19.503
     - 16.564
     - 17.458

Quad block (quad_block)
~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``ron_ohm``
     - 297.84
     - 190.44
     - 171.95
     - 131.9
     - 149.27
     - 297.84
     - 279.51
     - 99.357
   * - ``rf_in_v``
     - 0.047973
     - 0.047636
     - 0.047301
     - 0.04736
     - 0.047347
     - 0.048116
     - 0.048089
     - 0.045727
   * - ``conv_i``
     - 0.73419
     - 0.71758
     - 0.72492
     - 0.71403
     - 0.72003
     - 0.7341
     - 0.72844
     - 0.70961
   * - ``conv_q``
     - 0.73421
     - 0.71759
     - 0.72493
     - 0.71404
     - 0.72004
     - 0.73411
     - 0.72845
     - 0.70962
   * - ``conv_i_db``
     - -2.6838
     - -2.8826
     - -2.7942
     - -2.9256
     - -2.8529
     - -2.6849
     - -2.7522
     - -2.9796
   * - ``conv_q_db``
     - -2.6836
     - -2.8825
     - -2.7941
     - -2.9255
     - -2.8529
     - -2.6847
     - -2.7521
     - -2.9795
   * - ``rshunt_ohm``
     - 388.98
     - 228.44
     - 214.02
     - 155.54
     - 181.32
     - 388.92
     - 354.27
     - 114.9
   * - ``rshunt_per_ron``
     - 1.306
     - 1.1996
     - 1.2446
     - 1.1792
     - 1.2147
     - 1.3058
     - 1.2674
     - 1.1565
   * - ``iq_phase_deg``
     - 90.002
     - 90.001
     - 90.001
     - 90.001
     - 90.001
     - 90.001
     - 90.001
     - 90

Input match (match)
~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``s11_db``
     - -13.146
     - -13.62
     - -11.305
     - -15.072
     - -12.953
     - -13.684
     - -11.582
     - -14.532
   * - ``s11_worst_hz``
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
     - 5.15e+09
   * - ``q_loaded``
     - 0.93354
     - 0.73377
     - 0.69231
     - 0.64026
     - 0.66463
     - 0.98736
     - 0.96667
     - 0.59044

Stability (stability)
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_low_cold
     - ff_low_hot
     - ss_bcs
     - ff_wcs
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - ``mu_differential``
     - 1.1758
     - 1.1366
     - 1.1186
     - 1.1269
     - 1.1225
     - 1.1999
     - 1.1965
     - 1.0837
   * - ``mu_differential_hz``
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
   * - ``mu_common``
     - 1.1723
     - 1.1333
     - 1.1139
     - 1.1246
     - 1.1192
     - 1.1973
     - 1.194
     - 1.0792
   * - ``mu_common_hz``
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
     - 1e+08
   * - ``lna_mu_min``
     - 1.1723
     - 1.1333
     - 1.1139
     - 1.1246
     - 1.1192
     - 1.1973
     - 1.194
     - 1.0792
   * - ``buffer_unity_hz``
     - 1.4076e+08
     - 3.5466e+08
     - 3.0979e+08
     - 2.974e+08
     - 3.093e+08
     - 1.1978e+08
     - 1.9246e+08
     - 4.6505e+08
   * - ``buffer_pm_deg``
     - 80.934
     - 74.081
     - 77.228
     - 70.127
     - 72.279
     - 78.234
     - 76.151
     - 71.448

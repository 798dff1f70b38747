Specification crossings
=======================

CUSP must meet its limits anywhere in the ranges of the specification: 1.62 to 1.98 V, -40 to 85 C,
ss, tt or ff transistors, and res and cap both low or both high. The sign-off corners put the fast
transistors at 1.98 V with low passives only. This page holds the figures of the shortest bench of
each block at the crossings that bound those ranges: slow and cold, fast and hot at low supply, and
passives against transistors. Every figure is from the schematic (``--schematic``), not from the
drawn core. The analog benches ran on revision 144a787 of the circuits, with M1 at l=0.25 um and
KLU in the transient benches. The sequencer netlist and its bench were the same for every run.

Crossings
---------

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - VDD
     - temperature
     - res and cap
     - corner
   * - slow and cold
     - ss
     - 1.62 V
     - -40 C
     - high
     - ss_cold
   * - fast and hot at low supply
     - ff
     - 1.62 V
     - 85 C
     - low
     - ff_hot at 1.62 V
   * - slow transistors, low passives
     - ss
     - 1.62 V
     - -40 C
     - low
     - ss_cold_lowres
   * - fast transistors, high passives
     - ff
     - 1.62 V
     - 85 C
     - high
     - ff_hot_highres at 1.62 V
   * - power-down
     - ff
     - 1.98 V
     - 85 C
     - high
     - ff_hot_highres

The slow crossings are the sign-off corners ss_cold and ss_cold_lowres. The corners ss_hot_lowres,
ff_cold_highres and ff_hot_highres are not in the sign-off configuration. They were added in a
scratch configuration (``build/crossings/cross.toml``, ignored by git). Its first line includes the
sign-off configuration.

.. list-table:: added corners
   :header-rows: 1

   * - corner
     - process
     - VDD
     - temperature
     - res and cap
   * - ss_hot_lowres
     - ss
     - 1.62 V
     - 85 C
     - low
   * - ff_cold_highres
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_highres
     - ff
     - 1.98 V
     - 85 C
     - high

The temperature and supply of the two passive crossings were chosen with the ac, noise and loops
benches, which were run at both temperatures and, for ff with high passives, at both supplies. With
ss transistors and low passives, -40 C leaves the least tail room (0.077 V) and 85 C gives the
highest noise figure (4.72 dB), the worst S11 (-9.32 dB) and the least input conductance (13.99
mS). The wake bench was run at -40 C, the temperature that the tail-room row names. With ff
transistors and high passives, 85 C and 1.62 V give the lowest gain, the highest noise figure, the
worst S11 and the least input conductance of the three points. The wake bench was run there.

Runs
----

The ``signoff sim`` commands were run from the project root. ``-j`` sets only the number of cores.
The block benches were run from ``tests/``, where their own .spiceinit sets the hsa compatibility
mode. At a crossing, a scratch copy of the block bench under ``build/crossings/`` differs from the
committed bench only in the .lib corner, the res and cap parameter includes, .temp and the vdd
parameter.

.. list-table:: runs, in the order made
   :header-rows: 1

   * - command
     - date
   * - ``cd tests && ngspice -b ../build/crossings/seq_check_ss_cold.sp``
     - 2026-12-23 11:09 UTC
   * - ``cd tests && ngspice -b ../build/crossings/seq_check_ff_hot_1v62.sp``
     - 2026-12-23 11:13 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ss_cold``
     - 2026-12-23 12:50 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ff_hot --at vdd=1.62``
     - 2026-12-23 12:50 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ss_cold_lowres``
     - 2026-12-23 12:50 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ss_hot_lowres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ff_cold_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ff_hot_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml ac --schematic --corner ff_hot_highres --at vdd=1.62``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ss_cold``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ff_hot --at vdd=1.62``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ss_cold_lowres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ss_hot_lowres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ff_cold_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ff_hot_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml noise --schematic --corner ff_hot_highres --at vdd=1.62``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ss_cold``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ff_hot --at vdd=1.62``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ss_cold_lowres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ss_hot_lowres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ff_cold_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ff_hot_highres``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 1 build/crossings/cross.toml loops --schematic --corner ff_hot_highres --at vdd=1.62``
     - 2026-12-23 12:51 UTC
   * - ``signoff sim -j 2 build/crossings/cross.toml wake --schematic --corner ss_cold --at fc_cyc=0,15``
     - 2026-12-23 12:56 UTC
   * - ``signoff sim -j 2 build/crossings/cross.toml wake --schematic --corner ff_hot --at vdd=1.62 --at fc_cyc=0,15``
     - 2026-12-23 13:05 UTC
   * - ``signoff sim -j 2 build/crossings/cross.toml wake --schematic --corner ss_cold_lowres --at fc_cyc=0,15``
     - 2026-12-23 13:13 UTC
   * - ``signoff sim -j 2 build/crossings/cross.toml wake --schematic --corner ff_hot_highres --at vdd=1.62 --at fc_cyc=0,15``
     - 2026-12-23 13:20 UTC
   * - ``signoff sim -j 2 build/crossings/cross.toml pdn --schematic --corner ff_hot_highres``
     - 2026-12-23 13:26 UTC
   * - ``cd tests && ngspice -b bias_check.sp``
     - 2026-12-23 13:26 UTC
   * - ``cd tests && ngspice -b ../build/crossings/bias_check_ss_cold.sp``
     - 2026-12-23 13:26 UTC
   * - ``cd tests && ngspice -b ../build/crossings/bias_check_ff_hot_1v62.sp``
     - 2026-12-23 13:26 UTC
   * - ``cd tests && ngspice -b seq_check.sp``
     - 2026-12-23 13:27 UTC

Small-signal benches
--------------------

Figures are given as the benches print them. The limit column holds the specification's limit where
the figure has one.

.. list-table:: ac bench
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot at 1.62 V
     - ss_cold_lowres
     - ss_hot_lowres
     - ff_cold_highres
     - ff_hot_highres
     - ff_hot_highres at 1.62 V
   * - vx_v
     -
     - 0.5336
     - 0.4697
     - 0.4111
     - 0.4657
     - 0.5964
     - 0.6687
     - 0.6059
   * - m1_vds_v
     -
     - 0.2477
     - 0.2062
     - 0.162
     - 0.1889
     - 0.2899
     - 0.321
     - 0.3062
   * - m5_vds_v
     -
     - 0.2301
     - 0.2091
     - 0.183
     - 0.2068
     - 0.2624
     - 0.294
     - 0.2595
   * - outp_v
     -
     - 0.7813
     - 0.6759
     - 0.5731
     - 0.6546
     - 0.8864
     - 0.9898
     - 0.9121
   * - outn_v
     -
     - 0.8047
     - 0.7026
     - 0.6261
     - 0.6895
     - 0.8823
     - 0.964
     - 0.8987
   * - gain_min_db
     - at least 14
     - 21.98
     - 18.53
     - 20.08
     - 19.48
     - 21.21
     - 20.7
     - 20.2
   * - gain_900_db
     -
     - 22.05
     - 18.57
     - 20.14
     - 19.53
     - 21.25
     - 20.74
     - 20.25
   * - s11_max_db
     - at most -8
     - -10.01
     - -10.31
     - -9.961
     - -9.319
     - -11.03
     - -10.63
     - -10.42
   * - alpha_mag_900
     -
     - 3.407
     - 2.58
     - 3.185
     - 3.114
     - 2.857
     - 2.752
     - 2.712
   * - alpha_deg_900
     -
     - -191
     - -185.7
     - -189.9
     - -189.9
     - -183.6
     - -185.2
     - -186.4
   * - gain_3ghz_db
     -
     - 18.5
     - 16.18
     - 17.11
     - 16.31
     - 18.92
     - 18.08
     - 17.47
   * - gin_min_ms
     - above 0
     - 18.18
     - 15.32
     - 16.96
     - 13.99
     - 20.8
     - 17.07
     - 16.18
   * - imbalance_400_db
     -
     - 1.005
     - 0.4135
     - 0.3743
     - -0.4703
     - 1.458
     - 0.855
     - 0.8415
   * - imbalance_900_db
     -
     - 0.446
     - 0.2196
     - 0.09815
     - -0.7957
     - 1.159
     - 0.4627
     - 0.4289
   * - imbalance_400_deg
     -
     - -5.366
     - -1.214
     - -0.9399
     - 0.02416
     - -4.376
     - -4.723
     - -4.881
   * - imbalance_900_deg
     -
     - -16.18
     - -11.26
     - -12.06
     - -11.98
     - -13.16
     - -14.44
     - -14.72

.. list-table:: noise bench
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot at 1.62 V
     - ss_cold_lowres
     - ss_hot_lowres
     - ff_cold_highres
     - ff_hot_highres
     - ff_hot_highres at 1.62 V
   * - nf_db
     - at most 5
     - 3.317
     - 4.736
     - 3.537
     - 4.716
     - 3.31
     - 4.396
     - 4.445

.. list-table:: loops bench
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot at 1.62 V
     - ss_cold_lowres
     - ss_hot_lowres
     - ff_cold_highres
     - ff_hot_highres
     - ff_hot_highres at 1.62 V
   * - cmg_v
     -
     - 0.5317
     - 0.9385
     - 0.5603
     - 0.7683
     - 1.069
     - 1.28
     - 0.8867
   * - tail_v
     - at least 0.05
     - 0.2333
     - 0.2733
     - 0.07717
     - 0.2153
     - 0.3529
     - 0.5132
     - 0.4538
   * - vref_v
     -
     - 0.8045
     - 0.7047
     - 0.6146
     - 0.6853
     - 0.8924
     - 0.9842
     - 0.9196
   * - cm_error_mv
     -
     - -7.61
     - -10.99
     - -6.152
     - -7.411
     - -8.737
     - -11.61
     - -16.5
   * - cm_ugf_hz
     -
     - 6.946e+06
     - 4.455e+06
     - 7.289e+06
     - 6.304e+06
     - 5.226e+06
     - 4.195e+06
     - 3.896e+06
   * - cm_phase_deg
     -
     - -108.6
     - -100.5
     - -106.4
     - -106
     - -102.3
     - -101.4
     - -100.7
   * - cm_dc_gain
     -
     - 100.4
     - 36.25
     - 101.6
     - 104.6
     - 37.24
     - 39.41
     - 36.31
   * - cm_pm_deg
     - at least 50
     - 71.43
     - 79.53
     - 73.61
     - 74.02
     - 77.72
     - 78.57
     - 79.27
   * - cm_dc_gain_db
     -
     - 40.03
     - 31.19
     - 40.13
     - 40.39
     - 31.42
     - 31.91
     - 31.2
   * - inv_ugf_hz
     -
     - 1.151e+07
     - 1.247e+07
     - 1.903e+07
     - 1.722e+07
     - 7.809e+06
     - 7.29e+06
     - 7.486e+06
   * - inv_phase_deg
     -
     - -77.86
     - -71.09
     - -79.07
     - -78.06
     - -69.34
     - -69.66
     - -70.72
   * - inv_pm_deg
     - at least 50
     - 102.1
     - 108.9
     - 100.9
     - 101.9
     - 110.7
     - 110.3
     - 109.3

Wake-up
-------

The wake bench runs the whole circuit with its sequencer at the shortest and longest fast-charge
count. Times are in seconds from the start of the run, except those named in us, which count from
the enable edge.

.. list-table:: wake bench, fc_cyc 0
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot at 1.62 V
     - ss_cold_lowres
     - ff_hot_highres at 1.62 V
   * - t_cm
     -
     - 8.552e-07
     - 6.411e-07
     - 7.419e-07
     - 8.097e-07
   * - t_inv
     -
     - 6.649e-07
     - 4.237e-07
     - 5.225e-07
     - 6.147e-07
   * - t_ready
     -
     - 9.225e-07
     - 9.222e-07
     - 9.225e-07
     - 9.222e-07
   * - t_fc
     -
     - 1.734e-07
     - 1.728e-07
     - 1.734e-07
     - 1.728e-07
   * - cm_end_err
     -
     - 7.417e-06
     - 2.67e-06
     - 3.669e-06
     - 3.469e-05
   * - inv_end_err
     -
     - 2.455e-05
     - 3.998e-06
     - 1.336e-06
     - 8.952e-06
   * - cm_settle_us
     - at most 2
     - 0.7552
     - 0.5412
     - 0.6419
     - 0.7097
   * - inv_settle_us
     - at most 2
     - 0.5649
     - 0.3237
     - 0.4225
     - 0.5147
   * - ready_us
     -
     - 0.8226
     - 0.8222
     - 0.8226
     - 0.8222
   * - ready_margin_us
     - at least 0
     - 0.06738
     - 0.2811
     - 0.1807
     - 0.1125
   * - clamp_diff
     -
     - 0.04109
     - 0.06923
     - 0.03992
     - 0.215
   * - power
     -
     - 0.009442
     - 0.01066
     - 0.008684
     - 0.01158
   * - vcm_end
     -
     - 0.793
     - 0.6893
     - 0.5996
     - 0.9054
   * - vcm_ref
     -
     - 0.793
     - 0.6893
     - 0.5996
     - 0.9054
   * - clamp_diff_mv
     -
     - 41.09
     - 69.23
     - 39.92
     - 215
   * - power_mw
     - at most 18 (tt only)
     - 9.442
     - 10.66
     - 8.684
     - 11.58
   * - cm_drift_mv
     -
     - 0.0059
     - 0.0019
     - 0.0022
     - 0.0314

.. list-table:: wake bench, fc_cyc 15
   :header-rows: 1

   * - figure
     - limit
     - ss_cold
     - ff_hot at 1.62 V
     - ss_cold_lowres
     - ff_hot_highres at 1.62 V
   * - t_cm
     -
     - 1.08e-06
     - 9.729e-07
     - 9.417e-07
     - 8.924e-07
   * - t_inv
     -
     - 9.272e-07
     - 4.457e-07
     - 5.556e-07
     - 6.892e-07
   * - t_ready
     -
     - 1.391e-06
     - 1.391e-06
     - 1.391e-06
     - 1.391e-06
   * - t_fc
     -
     - 1.734e-07
     - 1.728e-07
     - 1.734e-07
     - 1.728e-07
   * - cm_end_err
     -
     - 5.928e-05
     - 4.817e-07
     - 2.196e-06
     - 6.754e-05
   * - inv_end_err
     -
     - 3.392e-05
     - 2.108e-05
     - 1.079e-05
     - 7.683e-05
   * - cm_settle_us
     - at most 2
     - 0.9796
     - 0.8729
     - 0.8417
     - 0.7924
   * - inv_settle_us
     - at most 2
     - 0.8272
     - 0.3457
     - 0.4556
     - 0.5892
   * - ready_us
     -
     - 1.291
     - 1.291
     - 1.291
     - 1.291
   * - ready_margin_us
     - at least 0
     - 0.3117
     - 0.4181
     - 0.4496
     - 0.4986
   * - clamp_diff
     -
     - 0.04109
     - 0.06923
     - 0.03112
     - 0.215
   * - power
     -
     - 0.00945
     - 0.01066
     - 0.008687
     - 0.01159
   * - vcm_end
     -
     - 0.7931
     - 0.6893
     - 0.5996
     - 0.9054
   * - vcm_ref
     -
     - 0.793
     - 0.6893
     - 0.5996
     - 0.9054
   * - clamp_diff_mv
     -
     - 41.09
     - 69.23
     - 31.11
     - 215
   * - power_mw
     - at most 18 (tt only)
     - 9.45
     - 10.66
     - 8.687
     - 11.59
   * - cm_drift_mv
     -
     - 0.047
     - -0.0003
     - -0.0013
     - 0.0611

Power-down
----------

.. list-table:: pdn bench
   :header-rows: 1

   * - figure
     - limit
     - ff_hot_highres
   * - idd
     -
     - 2.676e-08
   * - idd_vdd
     -
     - -2.66e-08
   * - idd_ibias
     -
     - 1.541e-10
   * - idd_ua
     - at most 2
     - 0.02676
   * - vdd_ua
     -
     - 0.0266
   * - ibias_ua
     -
     - 0.0001541

Bias block bench
----------------

The bench loads the bias with copies of the core devices on its outputs: M1, M5 and their
degeneration, M2 behind its gate resistor and coupling capacitor, the inverter feed, the OTA tail,
the reference resistor and capacitor, and the preset replica. Its operating point is the ready
state with FC low, where i_rep_off is the current of the switched-off preset replica. The replica
runs only while FC is high, and i_rep_fc is its current averaged over the last 100 ns of a 300 ns
fast-charge. t_rep_on is the time from FC rising until the replica reaches 90 % of that current.
The power-down figures (leak and pd) are taken with enable held low.

The drain of the inverter feed copy is held 0.3 V under VDD, where the core's feed node sits at the
typical corner. At ss_cold the core's feed node sits 92 mV under VDD and the feed carries 0.38 mA
(loops bench operating point). At that crossing i_inv gives the bias output into a saturated feed,
not the core current.

.. list-table:: bias block bench
   :header-rows: 1

   * - figure
     - unit
     - tt (reference)
     - ss_cold
     - ff_hot at 1.62 V
   * - vx
     - V
     - 0.5381
     - 0.5326
     - 0.4728
   * - vx_replica
     - V
     - 0.5459
     - 0.5406
     - 0.4789
   * - vcg
     - V
     - 1.376
     - 1.417
     - 1.254
   * - vb5
     - V
     - 1.105
     - 1.154
     - 1.017
   * - vb2
     - V
     - 0.7955
     - 0.8502
     - 0.7477
   * - vpb
     - V
     - 0.3872
     - 0.1496
     - 0.304
   * - vtail
     - V
     - 0.6532
     - 0.7023
     - 0.6076
   * - i_m1
     - mA
     - 1.031
     - 0.9411
     - 1.017
   * - i_m5
     - mA
     - 1.031
     - 0.9411
     - 1.017
   * - i_m2
     - mA
     - 4.383
     - 3.957
     - 4.416
   * - i_inv
     - mA
     - 0.8808
     - 0.791
     - 0.8344
   * - i_tail
     - uA
     - 19.31
     - 17.67
     - 19.18
   * - vref
     - V
     - 0.7945
     - 0.8021
     - 0.7048
   * - i_rep_off
     - nA
     - 0.01406
     - 0.001411
     - 0.5235
   * - i_vdd
     - mA
     - 0.5535
     - 0.504
     - 0.5443
   * - i_ibias
     - uA
     - 9.964
     - 9.88
     - 9.944
   * - i_total
     - mA
     - 0.5635
     - 0.5139
     - 0.5543
   * - t_enable
     - ns
     - 100.5
     - 100.5
     - 100.5
   * - t_fc_end
     - ns
     - 401.5
     - 401.5
     - 401.5
   * - vcg_fc_end
     - V
     - 1.379
     - 1.419
     - 1.257
   * - vb5_fc_end
     - V
     - 1.107
     - 1.155
     - 1.02
   * - vb2_fc_end
     - V
     - 0.7956
     - 0.8503
     - 0.7477
   * - vcg_final
     - V
     - 1.376
     - 1.417
     - 1.254
   * - vb5_final
     - V
     - 1.105
     - 1.154
     - 1.017
   * - vb2_final
     - V
     - 0.7955
     - 0.8502
     - 0.7477
   * - t_vcg
     - ns
     - 171.7
     - 196.8
     - 150.8
   * - t_vb5
     - ns
     - 137.7
     - 166.8
     - 122.8
   * - t_vb2
     - ns
     - 101.7
     - 118.8
     - 95.82
   * - err_vcg_fc_end
     - percent
     - 0.217
     - 0.141
     - 0.242
   * - err_vb5_fc_end
     - percent
     - 0.158
     - 0.086
     - 0.24
   * - err_vb2_fc_end
     - percent
     - 0.0152
     - 0.0142
     - 0.00484
   * - t_fc_start
     - ns
     - 100.5
     - 100.5
     - 100.5
   * - i_rep_fc
     - mA
     - 0.4089
     - 0.3636
     - 0.4028
   * - t_rep_rise
     - ns
     - 170.9
     - 190.9
     - 170
   * - t_rep_on
     - ns
     - 70.39
     - 90.39
     - 69.5
   * - i_rep_end
     - nA
     - 10.22
     - 13.19
     - 23.95
   * - leak_vdd
     - nA
     - -0.1033
     - -0.05003
     - -0.2865
   * - leak_ibias
     - nA
     - 0.005609
     - 0.001627
     - 0.1418
   * - leak_block
     - nA
     - 0.1089
     - 0.05165
     - 0.4282
   * - pd_vcg
     - V
     - 1.11e-08
     - 4.99e-09
     - 1.051e-08
   * - pd_vb5
     - V
     - 1.11e-08
     - 4.99e-09
     - 1.051e-08
   * - pd_vb2
     - V
     - 5.759e-09
     - 1.862e-09
     - 2.316e-09
   * - pd_vtail
     - V
     - 6.887e-09
     - 4.923e-09
     - 8.28e-09
   * - pd_vpb
     - V
     - 1.8
     - 1.62
     - 1.62
   * - pd_vref
     - V
     - 1.193e-07
     - 8.315e-08
     - 1.227e-07
   * - pd_i_rep
     - nA
     - 0.01406
     - 0.001411
     - 0.5235

Sequencer block bench
---------------------

The sequencer bench runs the synthesized netlist on the kit's standard cells at fc_cyc 0. Its
figures do not depend on the res and cap corner.

.. list-table:: sequencer block bench
   :header-rows: 1

   * - figure
     - tt (reference)
     - ss_cold
     - ff_hot at 1.62 V
   * - t_en
     - 1.005e-07
     - 1.005e-07
     - 1.005e-07
   * - t_en_off
     - 1.6e-06
     - 1.6e-06
     - 1.6e-06
   * - t_fc_rise
     - 1.791e-07
     - 1.795e-07
     - 1.791e-07
   * - t_fc_fall
     - 4.291e-07
     - 4.295e-07
     - 4.291e-07
   * - t_ready
     - 9.291e-07
     - 9.295e-07
     - 9.291e-07
   * - t_clamp
     - 9.291e-07
     - 9.295e-07
     - 9.291e-07
   * - t_ready_off
     - 1.601e-06
     - 1.601e-06
     - 1.601e-06
   * - t_clamp_off
     - 1.601e-06
     - 1.601e-06
     - 1.601e-06
   * - fc_max_pre
     - 6.58e-05
     - 0.0001322
     - 8.031e-05
   * - ready_max_pre
     - 6.58e-05
     - 0.0001323
     - 8.031e-05
   * - clamp_min_pre
     - 1.8
     - 1.62
     - 1.62
   * - i_pre
     - -6.039e-10
     - -4.348e-10
     - -3.528e-09
   * - clk_max_post
     - 4.643e-09
     - 2.847e-09
     - 6.476e-08
   * - i_post
     - -1.357e-09
     - -8.28e-10
     - -4.746e-09
   * - fc_cyc_set
     - 0
     - 0
     - 0
   * - vdd_set
     - 1.8
     - 1.62
     - 1.62
   * - fc_rise_us
     - 0.07865
     - 0.079
     - 0.07864
   * - fc_fall_us
     - 0.3286
     - 0.329
     - 0.3286
   * - ready_us
     - 0.8286
     - 0.829
     - 0.8286
   * - clamp_fall_us
     - 0.8286
     - 0.829
     - 0.8286
   * - charge_cyc
     - 7.999
     - 8
     - 7.999
   * - settle_cyc
     - 16
     - 16
     - 16
   * - off_ready_ns
     - 0.4071
     - 0.6006
     - 0.3726
   * - off_clamp_ns
     - 0.5628
     - 0.857
     - 0.5054
   * - ileak_pre_na
     - 0.6039
     - 0.4348
     - 3.528
   * - ileak_post_na
     - 1.357
     - 0.828
     - 4.746

Results against the limits
--------------------------

No figure missed a limit of the specification at these crossings. The smallest margins are given
below.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - worst value
     - where
   * - ota_tail (loops.tail_v)
     - at least 0.05 V
     - 0.0772 V
     - ss_cold_lowres
   * - ready_margin (wake.ready_margin_us)
     - at least 0 us
     - 0.0674 us
     - ss_cold, fc_cyc 0
   * - nf (noise.nf_db)
     - at most 5 dB
     - 4.736 dB
     - ff_hot at 1.62 V
   * - s11 (ac.s11_max_db)
     - at most -8 dB
     - -9.319 dB
     - ss_hot_lowres
   * - gain (ac.gain_min_db)
     - at least 14 dB
     - 18.53 dB
     - ff_hot at 1.62 V
   * - input_conductance (ac.gin_min_ms)
     - above 0 mS
     - 13.99 mS
     - ss_hot_lowres
   * - cm_pm (loops.cm_pm_deg)
     - at least 50 deg
     - 71.43 deg
     - ss_cold
   * - inv_pm (loops.inv_pm_deg)
     - at least 50 deg
     - 100.9 deg
     - ss_cold_lowres
   * - wake (wake.cm_settle_us)
     - at most 2 us
     - 0.9796 us
     - ss_cold, fc_cyc 15
   * - inv_start (wake.inv_settle_us)
     - at most 2 us
     - 0.8272 us
     - ss_cold, fc_cyc 15
   * - pdn (pdn.idd_ua)
     - at most 2 uA
     - 0.02676 uA
     - ff_hot_highres

Benches not run
---------------

- The wake bench was not run at ss_hot_lowres, ff_cold_highres or ff_hot_highres at 1.98 V.
  These points served only to choose the temperature and supply of the passive crossings.
- The pdn bench was run only at the power-down crossing, where the specification bounds the
  power-down current.
- The bias and sequencer block benches were run only at the slow and cold crossing and the fast
  and hot crossing at low supply. The sequencer holds no resistor or capacitor of the kit, and the
  passive crossings do not bear on it. The bias voltages at the passive crossings are seen only
  through the operating points of the ac and loops benches (vx_v, vref_v, tail_v).
- The sequencer block bench ran at its default fast-charge count (fc_cyc 0) only.
- The psrr, noise_shares, func and iip3 benches were not run at any crossing. They are not the
  shortest bench of their block. The psrr row is judged with 20 mismatch samples at each
  sign-off corner, and the iip3 row holds at the typical corner only.
- No bench was run on the extracted core at these crossings.

Crossings of the margin rows
----------------------------

After the core's margins were added (supply slice, output caps, larger common-source coupling),
the ac and psrr benches ran once on the extracted core at the crossings that the sign-off
configuration does not hold, without mismatch, through the scratch configuration above
(``signoff sim build/crossings/cross.toml BENCH --corner NAME --samples 0``, with ``--at
vdd=1.62`` for the fast corners at low supply and ``--at cpad=0.2e-12`` for S11 with the pad).

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - ff_hot at 1.62 V
     - ff_hot_highres at 1.62 V
     - ss_hot_lowres
     - ff_cold_highres
   * - gain_min_db
     - >= 14
     - 17.54
     - 18.56
     - 17.78
     - 19.95
   * - s11_max_db
     - <= -8
     - -9.10
     - -9.27
     - -8.48
     - -9.59
   * - s11_max_db with 0.2 pF
     - <= -8 (own)
     - -8.49
     - -8.65
     - -7.92, missed
     - -9.02
   * - balance_db
     - <= 1 (own)
     - 0.47
     - 0.57
     - 0.98
     - 0.73
   * - balance_deg
     - <= 10 (own)
     - 6.6
     - 9.1
     - 4.9
     - 9.2
   * - psrr_min_db
     - >= 18
     - 35.2
     - 34.3
     - 43.0
     - 33.3
   * - supply_band_db
     - <= -10 (own)
     - -22.6
     - -16.8
     - -12.7
     - -12.1

S11 with the pad misses at ss_hot_lowres, where the real input conductance falls to 13.8 mS
beside 2.5 pF of input capacitance. The same run on the core before the margins change gave
-7.75 dB. The miss is listed in signoff/pending. The supply and balance figures were not run with
mismatch here.

After the noise-figure work (the sink M5 at 100 um, Cbaln 14 um long), the ac bench ran again on
the extracted core at ss_hot_lowres through the same scratch configuration (``signoff sim
build/crossings/cross.toml ac --corner ss_hot_lowres --samples 0``): least gain 17.61 dB, S11
-8.92 dB, S11 with 0.2 pF -8.32 dB, now met, and the outputs 0.89 dB and 4.2 degrees apart. Only
the ac bench was rerun there; the psrr, noise, loops and wake benches and the other crossings were
not.

With the gain step drawn, before the outputs' route to the shunt was widened, the ac bench ran on
the extracted core at the four added crossings in both modes (the scratch configuration recreated with the same four corners; ``signoff sim
build/crossings/cross.toml ac --corner ss_hot_lowres,ff_hot_lowvdd,ff_cold_highres,ff_hot_highres
--at gain_lo=0,1 --samples 0``, where ff_hot_lowvdd is ff_hot at 1.62 V):

.. list-table::
   :header-rows: 1

   * - crossing
     - least gain, high / low (dB)
     - step (dB)
     - S11 with 0.2 pF, high / low (dB)
     - balance, high gain
     - balance, low gain
   * - ss_hot_lowres
     - 16.54 / 5.11
     - 11.64
     - -8.57 / -10.45
     - 1.10 dB, 6.1 deg
     - 0.85 dB, 5.0 deg
   * - ff_hot_lowvdd
     - 16.48 / 5.27
     - 11.37
     - -8.92 / -10.70
     - 0.90 dB, 8.7 deg
     - 1.43 dB, 9.5 deg
   * - ff_cold_highres
     - 19.06 / 8.89
     - 10.32
     - -9.29 / -10.81
     - 0.61 dB, 9.2 deg
     - 2.02 dB, 7.7 deg
   * - ff_hot_highres
     - 18.01 / 7.85
     - 10.33
     - -9.21 / -10.81
     - 0.78 dB, 8.7 deg
     - 2.78 dB, 11.6 deg

The high-gain amplitude balance misses 1 dB at ss_hot_lowres (1.10 dB, 0.89 dB before the gain
step), where the shunt's and switches' capacitance on OUTP and the removed 0.12 pF cap move the
outputs' roll-off apart; it is listed in signoff/pending. In low gain the balance misses at three
of the four crossings, as at the sign-off corners, and the phase reaches 11.6 degrees at
ff_hot_highres. The noise, psrr, loops and wake benches were not run at the crossings for this
change.

With the inverter's low-gain diode, M2's 42 kept fingers, the 40 um switch of OUTP's low-gain cap
and OUTN's cap 15 um long, the same ac run was repeated on the extracted core (2026-12-24, the
scratch configuration recreated with the same four corners; ``signoff sim
build/crossings/cross.toml ac --corner ss_hot_lowres,ff_hot_lowvdd,ff_cold_highres,ff_hot_highres
--at gain_lo=0,1 --samples 0 -j 2``):

.. list-table::
   :header-rows: 1

   * - crossing
     - least gain, high / low (dB)
     - step (dB)
     - S11 with 0.2 pF, high / low (dB)
     - balance, high gain
     - balance, low gain
   * - ss_hot_lowres
     - 16.35 / 4.46
     - 12.12
     - -8.62 / -10.55
     - 1.15 dB, 6.4 deg
     - 0.17 dB, 5.0 deg
   * - ff_hot_lowvdd
     - 16.33 / 4.64
     - 11.87
     - -8.94 / -10.82
     - 0.91 dB, 8.8 deg
     - 0.66 dB, 8.3 deg
   * - ff_cold_highres
     - 18.92 / 8.17
     - 10.91
     - -9.30 / -11.01
     - 0.61 dB, 9.2 deg
     - 1.76 dB, 8.6 deg
   * - ff_hot_highres
     - 17.84 / 7.16
     - 10.86
     - -9.24 / -10.97
     - 0.77 dB, 8.6 deg
     - 2.25 dB, 11.9 deg

The high-gain amplitude balance at ss_hot_lowres rose from 1.10 to 1.15 dB: the wider switch of
OUTP's low-gain cap adds junction to OUTP in high gain, and OUTN's longer cap was matched at the
sign-off corner ss_hot. It stays in signoff/pending. In low gain the balance now misses at the two
crossings with high passives (1.76 and 2.25 dB), where the shunt's and the loads' res_high_po
move against the transistors, and the phase reaches 11.9 degrees at ff_hot_highres; the least
low-gain gain is 4.46 dB at ss_hot_lowres. Only the ac bench was run at the crossings for this
change.

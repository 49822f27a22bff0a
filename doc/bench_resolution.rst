Time step of the timing benches
===============================

The timing benches (``timing_inv_x2``, ``timing_inv_x4``, ``timing_inv_x8``, ``timing_nand2_x2``, ``timing_nand2_x4``) write one ngspice deck for each source edge at the supply and 10 mV above it. The transient settings of every deck are one value, ``TRANSIENT`` in ``benches/timing.py``, and this study chooses them. It writes the benches' own decks with each candidate setting and with one fixed reference, computes every figure that the bench prints with the bench's own functions, and compares them.

The reference is the same deck at a largest step of 0.25 ps with ``reltol=1e-5``. Every candidate is judged against it, so a candidate with tighter tolerances than the default is never judged by a looser run.

Every figure on this page comes from ``python3 benches/step_study.py --workers 4 --fetch`` on commit 832645a (ngspice-45), with the headers and slice netlists that ``signoff sim signoff/driverslice.toml BENCH --corner CORNER`` gives each bench. The decks ran 4 at a time beside other work on the machine, whose load average was 6.7 at the start of the study and 3.8 at its end. The page is written by that script, so you change the script and run it again rather than edit the page.

Tolerance
---------

A candidate passes when every printed figure (input transitions, delays, mismatch, delay per mV, mean delay, skew, the ``B`` arrival of a NAND2, each kit ratio, at every source edge, and the worst of the sweep) lies within 1% of the reference's figure, or within 1% of its row's bar where that is larger, in every bench at tt and ss. The bars are the maxima of the specification's rows:

===========================================  ===================================  =========================================
Figure                                       Bar                                  Tolerance
===========================================  ===================================  =========================================
``*mismatch_pct``, every edge and the worst  the bench's ``*_mismatch`` row (8%)  1% of the reference, at least 0.08 points
``*_kit_ratio``                              the ratio's row (1.0)                1% of the reference, at least 0.01
every other figure                           none                                 1% of the reference
===========================================  ===================================  =========================================

The error share of a figure is its difference from the reference over its tolerance, so a candidate passes where no share exceeds 1. A bar keeps a small figure, such as a mismatch of a few tenths of a percent, from being judged on noise that no row could see.

The delay change per mV comes from two decks 10 mV apart. With a forced step both decks take nearly the same time points, so the interpolation errors of their measures cancel. A deck that lengthens its step places its points anew in each run, so it needs tighter tolerances than its delays alone would.

A deck's cost is the user and system time of its ngspice process (one thread), in core seconds. A deck may cost at most 20 s, and of the candidates that pass, the one whose dearest deck over all benches and corners costs least is used.

Candidates
----------

===================================  ==========================================================
Candidate                            Settings
===================================  ==========================================================
reference                            ``.options reltol=1e-5`` ``.tran 0.25p STOP``
``forced_1ps``                       ``.tran 1p STOP``
``forced_1p5ps``                     ``.tran 1.5p STOP``
``forced_2ps``                       ``.tran 2p STOP``
``forced_2ps_reltol_1e-4``           ``.options reltol=1e-4`` ``.tran 2p STOP``
``tmax_20ps``                        ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-4``            ``.options reltol=1e-4`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-5``            ``.options reltol=1e-5`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-4_trtol_0p2``  ``.options reltol=1e-4 trtol=0.2`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-5_trtol_1``    ``.options reltol=1e-5 trtol=1`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-5_trtol_0p5``  ``.options reltol=1e-5 trtol=0.5`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-5_trtol_0p2``  ``.options reltol=1e-5 trtol=0.2`` ``.tran 1p STOP 0 20p``
``tmax_20ps_reltol_1e-5_trtol_0p1``  ``.options reltol=1e-5 trtol=0.1`` ``.tran 1p STOP 0 20p``
``tmax_5ps_reltol_1e-5_trtol_1``     ``.options reltol=1e-5 trtol=1`` ``.tran 1p STOP 0 5p``
===================================  ==========================================================

A ``.tran`` line without a fourth value forces its first value as the largest step. With a fourth value (TMAX), ngspice lengthens its step between edges up to TMAX, and the tolerances set how closely it follows an edge.

Results
-------

Each row gives the largest error share over the bench's figures with the figure that sets it, and the greatest and mean cost of the bench's six decks.

===================  ======  ===================================  ======  ============================  ============  ========
Bench                Corner  Candidate                            Share   Set by                        Greatest (s)  Mean (s)
===================  ======  ===================================  ======  ============================  ============  ========
``timing_inv_x2``    tt      reference                                                                  42.4          36.7
``timing_inv_x2``    tt      ``forced_1ps``                       0.206   ``e1_slice_dvdd_ps_per_mv``   10.7          9.53
``timing_inv_x2``    tt      ``forced_1p5ps``                     0.257   ``e1_kit_dvdd_ps_per_mv``     8.28          7.15
``timing_inv_x2``    tt      ``forced_2ps``                       1.537   ``mismatch_kit_ratio``        5.83          5.24
``timing_inv_x2``    tt      ``forced_2ps_reltol_1e-4``           1.544   ``mismatch_kit_ratio``        6.79          5.95
``timing_inv_x2``    tt      ``tmax_20ps``                        35.787  ``mismatch_kit_ratio``        1.35          1.22
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-4``            31.432  ``e2_kit_dvdd_ps_per_mv``     1.6           1.51
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-5``            5.932   ``e2_kit_dvdd_ps_per_mv``     1.96          1.9
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-4_trtol_0p2``  4.240   ``e1_kit_dvdd_ps_per_mv``     2.44          2.31
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-5_trtol_1``    2.195   ``e2_kit_dvdd_ps_per_mv``     3.52          2.66
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.031   ``e2_kit_input_rise_ps``      3.92          2.96
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.542   ``e1_enable_input_rise_ps``   3.89          3.31
``timing_inv_x2``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.419   ``e2_kit_input_rise_ps``      4.28          3.33
``timing_inv_x2``    tt      ``tmax_5ps_reltol_1e-5_trtol_1``     0.937   ``e1_kit_dvdd_ps_per_mv``     3.82          3.19
``timing_inv_x2``    ss      reference                                                                  38.3          36.3
``timing_inv_x2``    ss      ``forced_1ps``                       0.118   ``mismatch_kit_ratio``        9.75          9.24
``timing_inv_x2``    ss      ``forced_1p5ps``                     0.397   ``mismatch_kit_ratio``        7.07          6.32
``timing_inv_x2``    ss      ``forced_2ps``                       0.843   ``mismatch_kit_ratio``        5.49          5.06
``timing_inv_x2``    ss      ``forced_2ps_reltol_1e-4``           1.139   ``mismatch_kit_ratio``        7.29          5.98
``timing_inv_x2``    ss      ``tmax_20ps``                        25.811  ``mismatch_kit_ratio``        1.96          1.27
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-4``            29.856  ``mismatch_kit_ratio``        1.2           1.15
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-5``            10.573  ``mismatch_kit_ratio``        1.89          1.5
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-4_trtol_0p2``  2.970   ``e2_slice_dvdd_ps_per_mv``   2.5           1.77
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-5_trtol_1``    1.939   ``e1_enable_input_fall_ps``   3.21          2.23
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.971   ``mismatch_kit_ratio``        2.67          2.44
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p2``  1.609   ``mismatch_kit_ratio``        3.98          2.59
``timing_inv_x2``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.475   ``e2_enable_input_rise_ps``   3.3           2.83
``timing_inv_x2``    ss      ``tmax_5ps_reltol_1e-5_trtol_1``     3.871   ``mismatch_kit_ratio``        3.16          2.91
``timing_inv_x4``    tt      reference                                                                  39.8          37.8
``timing_inv_x4``    tt      ``forced_1ps``                       0.356   ``mismatch_kit_ratio``        11.3          10.6
``timing_inv_x4``    tt      ``forced_1p5ps``                     0.709   ``mismatch_kit_ratio``        8.85          7.46
``timing_inv_x4``    tt      ``forced_2ps``                       1.506   ``mismatch_kit_ratio``        6.22          5.38
``timing_inv_x4``    tt      ``forced_2ps_reltol_1e-4``           1.509   ``mismatch_kit_ratio``        5.53          5.31
``timing_inv_x4``    tt      ``tmax_20ps``                        81.966  ``mismatch_kit_ratio``        1.18          1.15
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-4``            40.244  ``mismatch_kit_ratio``        1.47          1.4
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-5``            5.519   ``e1_enable_input_rise_ps``   2.01          1.86
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-4_trtol_0p2``  3.851   ``mismatch_kit_ratio``        2.3           2.18
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-5_trtol_1``    2.549   ``e2_kit_dvdd_ps_per_mv``     2.84          2.51
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.184   ``e1_enable_input_fall_ps``   3.1           2.9
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.555   ``mismatch_kit_ratio``        3.39          3.31
``timing_inv_x4``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.395   ``e2_enable_input_rise_ps``   4.45          3.96
``timing_inv_x4``    tt      ``tmax_5ps_reltol_1e-5_trtol_1``     2.253   ``mismatch_kit_ratio``        3.49          3.31
``timing_inv_x4``    ss      reference                                                                  40.7          39.5
``timing_inv_x4``    ss      ``forced_1ps``                       0.120   ``mismatch_kit_ratio``        11.6          11.0
``timing_inv_x4``    ss      ``forced_1p5ps``                     0.207   ``mismatch_kit_ratio``        8.33          7.58
``timing_inv_x4``    ss      ``forced_2ps``                       0.293   ``mismatch_kit_ratio``        5.99          5.79
``timing_inv_x4``    ss      ``forced_2ps_reltol_1e-4``           0.281   ``e1_kit_mismatch_pct``       6.51          5.86
``timing_inv_x4``    ss      ``tmax_20ps``                        34.350  ``mismatch_kit_ratio``        1.27          1.22
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-4``            17.294  ``mismatch_kit_ratio``        1.69          1.44
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-5``            15.909  ``e1_kit_dvdd_ps_per_mv``     1.97          1.66
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-4_trtol_0p2``  7.574   ``e1_kit_dvdd_ps_per_mv``     1.96          1.86
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-5_trtol_1``    5.411   ``e1_kit_dvdd_ps_per_mv``     2.38          2.15
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.665   ``e2_kit_dvdd_ps_per_mv``     2.48          2.37
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.682   ``e2_enable_input_rise_ps``   2.97          2.8
``timing_inv_x4``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.348   ``e2_enable_input_fall_ps``   3.26          3
``timing_inv_x4``    ss      ``tmax_5ps_reltol_1e-5_trtol_1``     0.680   ``e2_kit_mismatch_pct``       4.77          3.71
``timing_inv_x8``    tt      reference                                                                  47.7          46.2
``timing_inv_x8``    tt      ``forced_1ps``                       0.254   ``mismatch_kit_ratio``        13.8          13.1
``timing_inv_x8``    tt      ``forced_1p5ps``                     0.402   ``e1_slice_mismatch_pct``     12.4          10.2
``timing_inv_x8``    tt      ``forced_2ps``                       0.720   ``e1_slice_dvdd_ps_per_mv``   7.8           7.19
``timing_inv_x8``    tt      ``forced_2ps_reltol_1e-4``           0.732   ``e1_slice_dvdd_ps_per_mv``   7.31          6.86
``timing_inv_x8``    tt      ``tmax_20ps``                        44.819  ``e1_kit_mismatch_pct``       1.48          1.41
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-4``            20.051  ``e1_kit_mismatch_pct``       2.61          1.9
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-5``            11.406  ``e1_kit_dvdd_ps_per_mv``     2.47          2.23
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-4_trtol_0p2``  2.171   ``e1_kit_dvdd_ps_per_mv``     2.99          2.59
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-5_trtol_1``    1.149   ``e2_enable_input_fall_ps``   3.43          3.14
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p5``  0.979   ``e1_enable_input_fall_ps``   3.7           3.51
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.482   ``e2_enable_input_rise_ps``   5.37          4.22
``timing_inv_x8``    tt      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.459   ``e2_enable_input_rise_ps``   6.95          5.27
``timing_inv_x8``    tt      ``tmax_5ps_reltol_1e-5_trtol_1``     1.405   ``dvdd_kit_ratio``            5.75          4.39
``timing_inv_x8``    ss      reference                                                                  52.7          49.5
``timing_inv_x8``    ss      ``forced_1ps``                       0.153   ``e3_kit_mismatch_pct``       19.4          15.0
``timing_inv_x8``    ss      ``forced_1p5ps``                     0.278   ``e1_slice_mismatch_pct``     11.4          10.3
``timing_inv_x8``    ss      ``forced_2ps``                       0.355   ``e1_slice_mismatch_pct``     11.0          9.46
``timing_inv_x8``    ss      ``forced_2ps_reltol_1e-4``           0.357   ``e1_slice_mismatch_pct``     11.6          9.44
``timing_inv_x8``    ss      ``tmax_20ps``                        34.270  ``e1_slice_dvdd_ps_per_mv``   2.25          1.86
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-4``            16.401  ``e3_slice_dvdd_ps_per_mv``   2.66          1.85
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-5``            3.831   ``e1_slice_input_fall_ps``    3.09          2.33
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-4_trtol_0p2``  5.975   ``e1_kit_dvdd_ps_per_mv``     4.03          3.3
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-5_trtol_1``    3.338   ``e2_kit_dvdd_ps_per_mv``     4.87          3.74
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.064   ``e2_enable_input_rise_ps``   5.31          4.24
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.517   ``e2_enable_input_rise_ps``   5.52          4.72
``timing_inv_x8``    ss      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.332   ``e3_enable_input_fall_ps``   6.32          4.83
``timing_inv_x8``    ss      ``tmax_5ps_reltol_1e-5_trtol_1``     0.563   ``e2_kit_mismatch_pct``       6.92          4.85
``timing_nand2_x2``  tt      reference                                                                  84.9          76.5
``timing_nand2_x2``  tt      ``forced_1ps``                       0.079   ``e2_kit_dvdd_ps_per_mv``     23.3          20.5
``timing_nand2_x2``  tt      ``forced_1p5ps``                     0.377   ``e1_kit_dvdd_ps_per_mv``     20.0          15.9
``timing_nand2_x2``  tt      ``forced_2ps``                       0.328   ``e1_slice_dvdd_ps_per_mv``   11.9          10.7
``timing_nand2_x2``  tt      ``forced_2ps_reltol_1e-4``           0.329   ``e1_slice_dvdd_ps_per_mv``   13.0          11.3
``timing_nand2_x2``  tt      ``tmax_20ps``                        16.086  ``e1_kit_input_fall_ps``      2.38          1.82
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-4``            13.134  ``e1_kit_input_fall_ps``      3.46          2.53
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-5``            8.675   ``e2_slice_dvdd_ps_per_mv``   4.13          3.3
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-4_trtol_0p2``  2.030   ``e2_kit_input_fall_ps``      4.26          3.67
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-5_trtol_1``    1.943   ``e2_kit_dvdd_ps_per_mv``     4.13          3.94
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.386   ``e1_kit_dvdd_ps_per_mv``     6.24          4.72
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.597   ``e2_slice_input_rise_ps``    7.2           5.97
``timing_nand2_x2``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.514   ``e3_kit_input_rise_ps``      7.41          6.89
``timing_nand2_x2``  tt      ``tmax_5ps_reltol_1e-5_trtol_1``     1.538   ``e1_kit_dvdd_ps_per_mv``     7.78          6.62
``timing_nand2_x2``  ss      reference                                                                  92.1          87.0
``timing_nand2_x2``  ss      ``forced_1ps``                       0.030   ``e1_kit_b_input_fall_ps``    27.0          22.3
``timing_nand2_x2``  ss      ``forced_1p5ps``                     0.065   ``e1_slice_b_input_fall_ps``  16.9          14.7
``timing_nand2_x2``  ss      ``forced_2ps``                       0.114   ``e1_slice_mismatch_pct``     13.1          11.2
``timing_nand2_x2``  ss      ``forced_2ps_reltol_1e-4``           0.114   ``e1_slice_mismatch_pct``     11.2          10.8
``timing_nand2_x2``  ss      ``tmax_20ps``                        10.651  ``e1_slice_mismatch_pct``     2.47          2.09
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-4``            10.333  ``e1_slice_mismatch_pct``     2.45          2.06
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-5``            9.526   ``e1_kit_dvdd_ps_per_mv``     4.56          3.26
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-4_trtol_0p2``  2.807   ``e1_kit_input_rise_ps``      5.14          3.54
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-5_trtol_1``    2.073   ``e1_kit_input_rise_ps``      6.18          4.5
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.067   ``e2_slice_input_fall_ps``    4.95          4.18
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.629   ``e2_kit_input_rise_ps``      6.19          5.49
``timing_nand2_x2``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.476   ``e1_kit_input_fall_ps``      8             6.66
``timing_nand2_x2``  ss      ``tmax_5ps_reltol_1e-5_trtol_1``     0.747   ``e1_slice_dvdd_ps_per_mv``   7.99          6.29
``timing_nand2_x4``  tt      reference                                                                  103.5         100.7
``timing_nand2_x4``  tt      ``forced_1ps``                       0.193   ``e1_kit_dvdd_ps_per_mv``     26.1          24.8
``timing_nand2_x4``  tt      ``forced_1p5ps``                     0.200   ``e1_slice_dvdd_ps_per_mv``   21.2          17.8
``timing_nand2_x4``  tt      ``forced_2ps``                       0.434   ``e1_slice_mismatch_pct``     17.5          14.6
``timing_nand2_x4``  tt      ``forced_2ps_reltol_1e-4``           0.434   ``e1_slice_mismatch_pct``     17.9          15.2
``timing_nand2_x4``  tt      ``tmax_20ps``                        21.619  ``e1_slice_mismatch_pct``     3.97          2.67
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-4``            13.418  ``e1_slice_mismatch_pct``     3.3           2.58
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-5``            6.125   ``e1_kit_dvdd_ps_per_mv``     5.71          4.55
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-4_trtol_0p2``  4.000   ``e1_slice_dvdd_ps_per_mv``   7.12          6.42
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-5_trtol_1``    1.836   ``e1_kit_dvdd_ps_per_mv``     7.66          6.7
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.165   ``e2_kit_dvdd_ps_per_mv``     11.6          9.11
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.597   ``e2_slice_input_rise_ps``    10.5          9.45
``timing_nand2_x4``  tt      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.440   ``e3_kit_input_rise_ps``      13.8          11.1
``timing_nand2_x4``  tt      ``tmax_5ps_reltol_1e-5_trtol_1``     0.638   ``e3_slice_dvdd_ps_per_mv``   12.5          9.27
``timing_nand2_x4``  ss      reference                                                                  111.6         106.2
``timing_nand2_x4``  ss      ``forced_1ps``                       0.047   ``e1_kit_dvdd_ps_per_mv``     39.8          34.0
``timing_nand2_x4``  ss      ``forced_1p5ps``                     0.111   ``e1_slice_mismatch_pct``     29.6          23.4
``timing_nand2_x4``  ss      ``forced_2ps``                       0.169   ``e1_kit_dvdd_ps_per_mv``     21.6          18.1
``timing_nand2_x4``  ss      ``forced_2ps_reltol_1e-4``           0.169   ``e1_kit_dvdd_ps_per_mv``     21.8          18.2
``timing_nand2_x4``  ss      ``tmax_20ps``                        14.263  ``e1_slice_mismatch_pct``     2.95          2.78
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-4``            12.855  ``dvdd_kit_ratio``            3.34          2.6
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-5``            7.698   ``e3_slice_dvdd_ps_per_mv``   5.13          4.19
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-4_trtol_0p2``  2.553   ``e1_kit_input_rise_ps``      6.33          5.08
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-5_trtol_1``    1.734   ``e3_kit_dvdd_ps_per_mv``     7.32          5.01
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p5``  1.045   ``e1_kit_input_rise_ps``      7.36          5.74
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p2``  0.683   ``e3_kit_dvdd_ps_per_mv``     7.04          5.55
``timing_nand2_x4``  ss      ``tmax_20ps_reltol_1e-5_trtol_0p1``  0.423   ``e1_slice_input_fall_ps``    7.69          6.61
``timing_nand2_x4``  ss      ``tmax_5ps_reltol_1e-5_trtol_1``     0.602   ``e1_kit_input_rise_ps``      9.97          8.23
===================  ======  ===================================  ======  ============================  ============  ========

Over all benches and corners:

===================================  ======  =============  ===============================================  ==================  ==================
Candidate                            Passes  Largest share  Set by                                           Greatest at tt (s)  Greatest at ss (s)
===================================  ======  =============  ===============================================  ==================  ==================
``forced_1ps``                       yes     0.356          ``timing_inv_x4`` tt ``mismatch_kit_ratio``      26.1                39.8
``forced_1p5ps``                     yes     0.709          ``timing_inv_x4`` tt ``mismatch_kit_ratio``      21.2                29.6
``forced_2ps``                       no      1.537          ``timing_inv_x2`` tt ``mismatch_kit_ratio``      17.5                21.6
``forced_2ps_reltol_1e-4``           no      1.544          ``timing_inv_x2`` tt ``mismatch_kit_ratio``      17.9                21.8
``tmax_20ps``                        no      81.966         ``timing_inv_x4`` tt ``mismatch_kit_ratio``      3.97                2.95
``tmax_20ps_reltol_1e-4``            no      40.244         ``timing_inv_x4`` tt ``mismatch_kit_ratio``      3.46                3.34
``tmax_20ps_reltol_1e-5``            no      15.909         ``timing_inv_x4`` ss ``e1_kit_dvdd_ps_per_mv``   5.71                5.13
``tmax_20ps_reltol_1e-4_trtol_0p2``  no      7.574          ``timing_inv_x4`` ss ``e1_kit_dvdd_ps_per_mv``   7.12                6.33
``tmax_20ps_reltol_1e-5_trtol_1``    no      5.411          ``timing_inv_x4`` ss ``e1_kit_dvdd_ps_per_mv``   7.66                7.32
``tmax_20ps_reltol_1e-5_trtol_0p5``  no      1.971          ``timing_inv_x2`` ss ``mismatch_kit_ratio``      11.6                7.36
``tmax_20ps_reltol_1e-5_trtol_0p2``  no      1.609          ``timing_inv_x2`` ss ``mismatch_kit_ratio``      10.5                7.04
``tmax_20ps_reltol_1e-5_trtol_0p1``  yes     0.514          ``timing_nand2_x2`` tt ``e3_kit_input_rise_ps``  13.8                8
``tmax_5ps_reltol_1e-5_trtol_1``     no      3.871          ``timing_inv_x2`` ss ``mismatch_kit_ratio``      12.5                9.97
===================================  ======  =============  ===============================================  ==================  ==================

Choice
------

The benches use ``tmax_20ps_reltol_1e-5_trtol_0p1`` (``.options reltol=1e-5 trtol=0.1`` ``.tran 1p STOP 0 20p``), the cheapest candidate that passes. Its largest error share is 0.514 (``timing_nand2_x2`` tt ``e3_kit_input_rise_ps``), and its dearest deck costs 13.8 core seconds. Every deck of it stays within the cap of 20 s.

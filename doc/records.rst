Long records
============

Three records run the macro's real-number model with the trim logic around it, for longer than CI
can afford. Each writes its parameter files, logs and tables under ``build/records/NAME/``, and
``results.txt`` there holds what is shown below. All three ran on commit 8231ee7 (2026-12-21), and
``make record-frequency`` ran again on commit 792c1bc with the layout built afresh and printed the
same table.
The model is the one the logic testbench uses, with the typical parameter file, and the trim is
the search of the trim logic, both orders, with TRIM_OK as the logic decides it.

Phase and gain error against frequency
--------------------------------------

``make record-frequency`` runs the gain-law testbench at seven points from 26.5 to 29.5 GHz
(``benches/gainlaw_frequency.sp``) at typ_1p20V_27C, through ``signoff sim`` with a private
configuration that adds the bench to the macro's own. The drawn VGA and DAC come from their
extracted netlists and every other cell from its schematic. The seven points share each code's
operating point, so the run costs about the same as the single point at 28 GHz (3.5 minutes on
one core).

Each frequency's law goes into its own parameter file, so the model needed no change. The search
runs once, on the 28 GHz law, because the tester trims at 28 GHz only. It ended on word 15 with
TRIM_OK high, and every frequency is then read at mid word (16) and at word 15.

In the table, Q/I is the Q-only gain over the I-only gain at code 15 and mid word, and the
quadrature error is how far the Q-only state is from -90 deg against the I-only state. Phase and
gain are the RMS errors over the 32 states in deg and dB, and the worst entries are the state
errors of largest magnitude at word 15.

====  ========  ===========  ========  =======  ========  =======  ==============  =============
GHz   Q/I (dB)  Quad. (deg)  Phase 16  Gain 16  Phase 15  Gain 15  Worst phase 15  Worst gain 15
====  ========  ===========  ========  =======  ========  =======  ==============  =============
26.5  +0.469    +0.47        1.57      0.299    1.41      0.263    +3.36           +0.579
27.0  +0.265    -0.26        1.28      0.212    1.22      0.183    +2.32           +0.378
27.5  +0.108    -0.81        1.17      0.150    1.22      0.133    +2.27           -0.244
28.0  +0.006    -1.31        1.21      0.128    1.32      0.124    +2.68           +0.257
28.5  -0.043    -1.87        1.34      0.148    1.46      0.152    +3.04           -0.305
29.0  -0.045    -2.60        1.56      0.195    1.66      0.197    -3.50           -0.412
29.5  -0.011    -3.57        1.88      0.255    1.94      0.253    -4.18           -0.491
====  ========  ===========  ========  =======  ========  =======  ==============  =============

- The RMS phase error stays under 2 deg over the band at both words, against the 5 deg limit at
  28 GHz. It rises toward both band edges, with the I/Q imbalance at 26.5 GHz and with the
  quadrature error at 29.5 GHz, which the balance word cannot move.
- At mid word the model's RMS phase error equals the decoder table's quantisation against the same
  law, to 0.0001 deg at every frequency, as it must with no imbalance beyond the law.
- The search's word is worse than mid word from 27.5 GHz up, by 0.05 to 0.12 deg. At 28 GHz the
  law's own imbalance at mid word is 0.006 dB and the search still ends one word below, as it does
  in a third of the mismatch draws below.

Note that these laws are measured with one path on at a time. The 32 states of the whole macro
read 3.13 deg RMS at mid word and 28 GHz (trim bench at typ_1p20V_27C, commit 841393b), against
1.21 deg here. The one-path laws leave out whatever changes when both paths are on together,
which this record does not separate. The trim bench fits its law to the
32 states themselves and agrees with the transistors to 0.13 deg, so this record gives the shape of
the error over the band, not its level.

The phase error of every state at word 15 (deg):

=====  =====  =====  =====  =====  =====  =====  =====
State  26.5   27.0   27.5   28.0   28.5   29.0   29.5
=====  =====  =====  =====  =====  =====  =====  =====
0      -0.13  -0.06  +0.03  +0.22  +0.57  +1.13  +1.91
1      +0.18  +0.38  +0.48  +0.57  +0.71  +0.98  +1.40
2      +1.64  +1.99  +2.19  +2.29  +2.37  +2.48  +2.67
3      -0.74  -0.17  +0.24  +0.48  +0.61  +0.67  +0.69
4      -1.74  -1.11  -0.58  -0.18  +0.08  +0.20  +0.21
5      +0.05  +0.60  +1.13  +1.60  +1.95  +2.15  +2.20
6      +1.58  +1.88  +2.27  +2.68  +3.04  +3.29  +3.38
7      -0.76  -1.00  -1.07  -1.01  -0.89  -0.80  -0.79
8      +0.17  -0.52  -1.03  -1.39  -1.63  -1.84  -2.05
9      +1.68  +0.69  -0.15  -0.87  -1.48  -2.03  -2.54
10     +3.36  +2.32  +1.39  +0.56  -0.17  -0.82  -1.41
11     +1.39  +0.48  -0.34  -1.07  -1.71  -2.23  -2.66
12     +2.71  +2.04  +1.44  +0.92  +0.49  +0.17  -0.04
13     +1.64  +1.27  +0.94  +0.69  +0.55  +0.53  +0.65
14     -2.13  -2.15  -2.17  -2.15  -2.04  -1.80  -1.42
15     -1.90  -1.73  -1.64  -1.55  -1.42  -1.16  -0.76
16     -2.20  -1.85  -1.69  -1.66  -1.67  -1.67  -1.57
17     -0.74  -0.28  -0.08  -0.09  -0.22  -0.41  -0.57
18     +0.45  +1.14  +1.52  +1.62  +1.50  +1.22  +0.87
19     -1.62  -0.77  -0.20  +0.07  +0.04  -0.23  -0.68
20     -0.20  +0.67  +1.31  +1.69  +1.76  +1.55  +1.11
21     -0.61  +0.04  +0.60  +0.97  +1.11  +0.98  +0.60
22     +0.94  +1.27  +1.60  +1.84  +1.92  +1.79  +1.42
23     -1.17  -1.34  -1.48  -1.64  -1.88  -2.25  -2.80
24     -0.98  -1.50  -1.96  -2.43  -2.92  -3.50  -4.18
25     +0.07  -0.54  -1.07  -1.58  -2.08  -2.62  -3.21
26     +1.82  +1.26  +0.79  +0.38  +0.02  -0.34  -0.72
27     -0.52  -0.87  -1.09  -1.19  -1.20  -1.15  -1.08
28     +0.67  +0.52  +0.54  +0.72  +1.02  +1.42  +1.86
29     -0.25  -0.24  -0.02  +0.41  +1.04  +1.84  +2.74
30     -1.84  -1.71  -1.40  -0.86  -0.09  +0.91  +2.06
31     -0.83  -0.72  -0.49  -0.05  +0.62  +1.54  +2.68
=====  =====  =====  =====  =====  =====  =====  =====

The gain error of every state at word 15 (dB):

=====  ======  ======  ======  ======  ======  ======  ======
State  26.5    27.0    27.5    28.0    28.5    29.0    29.5
=====  ======  ======  ======  ======  ======  ======  ======
0      +0.050  +0.077  +0.069  +0.027  -0.041  -0.125  -0.215
1      -0.052  -0.016  -0.013  -0.045  -0.109  -0.202  -0.317
2      +0.008  +0.031  +0.032  +0.002  -0.059  -0.152  -0.271
3      +0.106  +0.081  +0.053  +0.012  -0.048  -0.132  -0.241
4      +0.376  +0.282  +0.201  +0.128  +0.053  -0.029  -0.125
5      +0.415  +0.264  +0.136  +0.028  -0.065  -0.150  -0.236
6      +0.579  +0.378  +0.201  +0.053  -0.067  -0.164  -0.247
7      +0.424  +0.207  +0.007  -0.165  -0.305  -0.412  -0.491
8      +0.390  +0.212  +0.043  -0.106  -0.229  -0.324  -0.390
9      +0.278  +0.179  +0.085  +0.003  -0.064  -0.112  -0.140
10     -0.153  -0.172  -0.189  -0.201  -0.206  -0.200  -0.183
11     -0.176  -0.115  -0.059  -0.007  +0.043  +0.095  +0.152
12     -0.384  -0.281  -0.189  -0.105  -0.029  +0.045  +0.120
13     -0.088  +0.033  +0.136  +0.224  +0.300  +0.368  +0.436
14     -0.239  -0.114  -0.012  +0.067  +0.126  +0.171  +0.209
15     -0.147  -0.025  +0.069  +0.135  +0.173  +0.188  +0.188
16     -0.453  -0.319  -0.208  -0.129  -0.086  -0.077  -0.101
17     -0.080  +0.048  +0.158  +0.238  +0.280  +0.283  +0.245
18     -0.387  -0.276  -0.170  -0.083  -0.026  -0.008  -0.032
19     -0.228  -0.176  -0.109  -0.041  +0.013  +0.040  +0.032
20     -0.269  -0.270  -0.244  -0.203  -0.159  -0.129  -0.121
21     +0.189  +0.120  +0.084  +0.077  +0.088  +0.106  +0.117
22     +0.416  +0.309  +0.234  +0.192  +0.178  +0.183  +0.196
23     +0.013  -0.077  -0.140  -0.174  -0.179  -0.161  -0.126
24     +0.052  +0.011  -0.009  -0.005  +0.021  +0.068  +0.131
25     -0.119  -0.113  -0.090  -0.047  +0.015  +0.096  +0.192
26     -0.126  -0.087  -0.035  +0.033  +0.118  +0.221  +0.340
27     -0.112  -0.049  +0.020  +0.101  +0.197  +0.312  +0.446
28     -0.225  -0.162  -0.098  -0.026  +0.061  +0.168  +0.299
29     +0.159  +0.198  +0.227  +0.257  +0.300  +0.365  +0.459
30     -0.188  -0.165  -0.162  -0.170  -0.175  -0.165  -0.131
31     -0.028  -0.014  -0.030  -0.069  -0.118  -0.165  -0.198
=====  ======  ======  ======  ======  ======  ======  ======

The errors at mid word are in ``build/records/frequency/states.csv``.

Two problems were found on the way:

- The gain-law testbench sets each path's enable with ``let enable = code > 0``. ngspice takes the
  ``>`` as a redirection into a file named ``0``, so the enable source sat at the code times the
  supply, up to 18 V at code 15. The frequency deck compares with ``gt`` instead. The enable only
  drives CMOS gates in the VGA, so the figures above moved by 0.001 deg and 0.0001 dB at most
  between a run with the redirection and one without, but the 28 GHz testbench still carries it.
- The committed typical law (``rtl/gainlaw_typ.csv``) differs from this run's 28 GHz point by up to
  0.155 dB (code 1) and 0.07 deg at codes 1 to 15, and by 0.51 deg at code 0. It was written before
  the later VGA changes and has not been regenerated, so the model's typical figures (1.2082 deg at
  mid word) are 0.003 deg at most from those of the present circuit.

Trim over mismatch draws
------------------------

``make record-mismatch`` trims the model over 1000 draws (seed 1, ``RECORD_DRAWS`` and
``RECORD_SEED`` to change them). Each draw replaces three parameters of the typical file and gives
the comparator its own noise seed. The spreads come from the project's own figures:

.. list-table::
   :header-rows: 1
   :widths: 28 30 42

   * - Parameter
     - Draw
     - Source
   * - I/Q imbalance beyond the law
     - normal, sigma 0.435 dB
     - RMS about zero of the eight mismatch samples at typical (vecmod README, Results), because the
       typical law already holds the nominal imbalance
   * - Comparator offset
     - normal, sigma 1 mV
     - the 3 mV budget of offset and hold error (Design review, Second review, S3) taken as three
       sigma
   * - Detector slope
     - uniform, 20.7 to 34 mV/dB
     - the least slope of the seven crossings (the model's typical value) to the transistors'
       slope at typ_1p20V_27C in the decision testbench, which runs outside CI

Every draw ended its search with TRIM_OK high, and none of the RMS phase errors came near the 5 deg
limit. The model counted no strobe with the detector off or sampling.

================  =====  =====  =====  =====  =====  =====  =====
RMS phase (deg)   Least  10 %   50 %   90 %   99 %   Most   Mean
================  =====  =====  =====  =====  =====  =====  =====
Untrimmed (16)    1.201  1.207  1.387  2.077  2.927  3.961  1.531
Trimmed           1.201  1.215  1.249  1.304  1.354  1.378  1.255
================  =====  =====  =====  =====  =====  =====  =====

The trimmed word against the model's ideal word (least Q/I imbalance) and the split of the two
searches:

=========================  =====  ====  ===
Word minus ideal word      -1     0     +1
=========================  =====  ====  ===
Draws                      287    710   3
=========================  =====  ====  ===

=========================  =====  ====  ===
Split of the two searches  0      1     2
=========================  =====  ====  ===
Draws                      593    401   6
=========================  =====  ====  ===

The worst draw (119: +0.290 dB, -0.55 mV, 22.0 mV/dB) trims to word 13 against an ideal word of
14, at 1.378 deg, which is 0.055 deg worse than its untrimmed 1.323 deg.

No draw failed. The search ends one word below the ideal word in 287 draws, because each of its
two bisections keeps a bit only while Q reads under I, so each ends on the word below the
crossing. When both end on the same word their mean is that word, and only a split of one code,
from offset or noise, rounds it up to the word above.

Comparator offset sweep
-----------------------

``make record-offset`` trims the typical model with the comparator offset stepped from -10 to
+10 mV in 1 mV steps, all else as in the typical file. The first and last codes are the results of
the two searches, and the word is their mean rounded up.

===========  =====  ====  =====  ====  =======  ===============  =============
Offset (mV)  First  Last  Split  Word  TRIM_OK  RMS phase (deg)  RMS gain (dB)
===========  =====  ====  =====  ====  =======  ===============  =============
-10          19     13    6      16    1        1.2082           0.1274
-9           18     13    5      16    1        1.2082           0.1274
-8           18     13    5      16    1        1.2082           0.1274
-7           17     13    4      15    1        1.3169           0.1241
-6           17     14    3      16    1        1.2082           0.1274
-5           17     14    3      16    1        1.2082           0.1274
-4           17     14    3      16    1        1.2082           0.1274
-3           16     14    2      15    1        1.3169           0.1241
-2           16     15    1      16    1        1.2082           0.1274
-1           15     15    0      15    1        1.3169           0.1241
0            15     15    0      15    1        1.3169           0.1241
+1           15     15    0      15    1        1.3169           0.1241
+2           15     16    1      16    1        1.2082           0.1274
+3           14     16    2      15    1        1.3169           0.1241
+4           14     17    3      16    1        1.2082           0.1274
+5           14     17    3      16    1        1.2082           0.1274
+6           14     17    3      16    1        1.2082           0.1274
+7           13     18    5      16    1        1.2082           0.1274
+8           13     18    5      16    1        1.2082           0.1274
+9           13     18    5      16    1        1.2082           0.1274
+10          13     19    6      16    1        1.2082           0.1274
===========  =====  ====  =====  ====  =======  ===============  =============

The offset moves the two searches apart in opposite directions and cancels in their mean, so the
word stays at 15 or 16. At 10 mV the split is 6 codes against the 8 that TRIM_OK allows.

Nothing failed in the sweep. The second review's case S3 (Design review) states that 4 mV
moves the two searches 9 codes apart. On the model at typical, with its detector slope of
20.7 mV/dB, 4 mV moves them 3 codes apart, and we have not traced the difference.

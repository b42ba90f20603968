vecmod datasheet
================

vecmod is a 28 GHz 5-bit vector-modulator phase shifter, a hard macro on IHP SG13G2 for one element
of a TDD phased array. An active balun splits the input, two sign-select weighting VGAs with 4-bit
PMOS current DACs weight the I and Q vectors, and a lumped quadrature hybrid adds them. A
common-emitter buffer drives 50 ohm. The bias cell holds the standby switch and a 5-bit I/Q balance
DAC on the Q unit current, which a detector, a comparator and the trim logic set once in production.

The figures come from one sign-off run, the clean-clone .ci/run of commit bd4ab1e, which ended in
``SIGNOFF OPEN``.

Ports
-----

The macro's pins are those of the transistor level, ``vecmod_core``.

.. list-table::
   :header-rows: 1
   :widths: 20 10 18 52

   * - Pin
     - Direction
     - Level
     - Function
   * - RFIN
     - input
     - RF, 0 V DC
     - 50 ohm RF input, held at VSS in DC by the common-base emitter choke
   * - RFOUT
     - output
     - RF, AC-coupled
     - 50 ohm RF output
   * - VDD
     - supply
     - 1.08 to 1.32 V
     - supply of every block and of the logic
   * - VSS
     - supply
     - 0 V
     - ground
   * - IREF
     - input
     - 50 uA into the pin
     - reference current of the bias cell
   * - STBY
     - input
     - CMOS, VDD
     - asserted high for standby between TDD slots
   * - PHASE[4:0]
     - input
     - CMOS, VDD
     - phase word, state k lags state 0 by k x 11.25 deg
   * - BAL[4:0]
     - input
     - CMOS, VDD
     - I/Q balance word on the Q unit current, from the trim logic or the tester
   * - DET_EN, SAMPLE, STROBE
     - input
     - CMOS, VDD
     - detector enable, sample switch and comparator strobe
   * - CMP_OUT
     - output
     - CMOS, VDD
     - comparator decision of the trim

The trim logic (``vecmod_logic``) adds these pins and drives BAL[4:0] itself.

.. list-table::
   :header-rows: 1
   :widths: 20 10 18 52

   * - Pin
     - Direction
     - Level
     - Function
   * - CLK
     - input
     - CMOS, VDD
     - trim clock, 20 MHz
   * - RST_N
     - input
     - CMOS, VDD
     - asynchronous reset, active low
   * - TRIM_START
     - input
     - CMOS, VDD
     - a rising edge starts the search
   * - TRIM_DONE, TRIM_OK
     - output
     - CMOS, VDD
     - search finished, and its word usable
   * - BAL[4:0]
     - output
     - CMOS, VDD
     - balance word in use, to the bias cell
   * - BAL_IN[4:0], BAL_WR
     - input
     - CMOS, VDD
     - loads a stored balance word without a search

Operating conditions
--------------------

The macro runs from 1.08 V to 1.32 V and from -40 C to 85 C. It is signed off at four corners.

.. list-table::
   :header-rows: 1
   :widths: 30 10 15 15 30

   * - Corner
     - MOS
     - Supply
     - Temperature
     - res, cap, hbt
   * - ``typ_1p20V_27C``
     - tt
     - 1.2 V
     - 27 C
     - typical
   * - ``slow_1p08V_m40C``
     - ss
     - 1.08 V
     - -40 C
     - wcs
   * - ``slow_1p08V_85C``
     - ss
     - 1.08 V
     - 85 C
     - wcs
   * - ``fast_1p32V_m40C``
     - ff
     - 1.32 V
     - -40 C
     - bcs

Results
-------

The macro testbenches simulate ``dac4`` and ``vga`` from their extracted layout and every other cell
from its schematic. The logic rows come from the real-number model in Icarus and the timing rows
from the OpenROAD flow. The samples column gives the worst of the eight mismatch samples at
``typ_1p20V_27C``, or their range for a row without a limit. Each RMS phase error is taken about the
average error of the 32 states, so a constant insertion phase is not counted.

.. list-table::
   :header-rows: 1
   :widths: 30 8 8 8 8 8 10 10 10

   * - Row
     - Limit
     - ``typ_1p20V_27C``
     - ``slow_1p08V_m40C``
     - ``slow_1p08V_85C``
     - ``fast_1p32V_m40C``
     - Samples
     - Status
     - Source
   * - RMS phase error over 32 states, after trim (trim word from the model's search) (``phase_rms``, deg)
     - at most 5
     - 2.7061
     - 2.7049
     - 2.851
     - 3.2985
     - 4.334 (sample 1)
     - met
     - extracted layout
   * - RMS gain error over 32 states, after trim (``gain_rms``, dB)
     - at most 1
     - 0.2652
     - 0.4318
     - 0.4696
     - 0.3354
     - 0.6273 (sample 8)
     - met
     - extracted layout
   * - Gain in the worst of the 32 states, after trim (``gain_worst``, dB)
     - at least -2
     - 6.0375
     - 1.0691
     - 0.308
     - 10.35
     - 
     - met
     - extracted layout
   * - RMS phase error over 32 states before trim (reported only) (``phase_rms_untrimmed``, deg)
     - no limit
     - 3.1978
     - 3.2106
     - 3.2966
     - 3.9964
     - 
     - reported, stretch
     - extracted layout
   * - RMS gain error over 32 states before trim (reported only) (``gain_rms_untrimmed``, dB)
     - no limit
     - 0.2938
     - 0.4623
     - 0.4949
     - 0.3853
     - 
     - reported, stretch
     - extracted layout
   * - Model against transistors, difference of RMS phase error after trim (``model_agreement``, deg)
     - at most 1
     - 0.0923
     - 0.0763
     - 0.0161
     - 0.1742
     - 0.5532 (sample 1)
     - met
     - extracted layout
   * - Steps from each phase state to the next (31 to 0 included) whose phase lag grows by 0 to 22.5 deg, small signal (``states_in_order``)
     - at least 32
     - 32
     - 32
     - 32
     - 32
     - 
     - met
     - extracted layout
   * - The same count from a 28 GHz tone in one transient, with the phase word applied through the logic (``tone_in_order``)
     - at least 32
     - 32
     - –
     - –
     - –
     - 
     - met
     - extracted layout
   * - Input match from 26.5 to 29.5 GHz, active, worst state (``s11_active``, dB)
     - at most -8
     - -22.012
     - -19.605
     - -17.52
     - -25.322
     - 
     - met
     - extracted layout
   * - Input match from 26.5 to 29.5 GHz, standby (``s11_standby``, dB)
     - at most -8
     - -24.967
     - -20.471
     - -17.697
     - -28.128
     - 
     - met
     - extracted layout
   * - Standby to within 0.5 dB and 2 deg of final (``wake``, ns)
     - at most 20
     - 12.037
     - 17.578
     - 18.144
     - 9.179
     - 
     - met
     - extracted layout
   * - Standby current at 85 C (``standby_current``, mA)
     - at most 1
     - 0.90093
     - 0.80493
     - 0.80493
     - 0.96941
     - 
     - met
     - extracted layout
   * - Active power, worst of the 32 states (``active_power``, mW)
     - at most 24
     - 15.118
     - –
     - –
     - –
     - 
     - met
     - extracted layout
   * - Least stability factor mu of the path from 0.1 to 100 GHz, every state and standby, on a grid of 0.5 GHz or finer from 10 to 50 GHz (``stability``)
     - at least 1
     - 1.0009
     - 1.001
     - 1.001
     - 1.0007
     - 
     - met
     - extracted layout
   * - Least phase margin of the macro's feedback loops (each VGA's base-line regulator and any other), over the DAC codes that the decoder uses (``loop_stability``, deg)
     - at least 45
     - 61.815
     - 48.594
     - 62.379
     - 50.478
     - 
     - met
     - extracted layout
   * - Output 1 dB compression point at 28 GHz (``op1db``, dBm)
     - at least -8
     - -11.934
     - –
     - –
     - –
     - 
     - missed, stretch
     - extracted layout
   * - Self-checking bench of the trim logic around the model, failures (``logic_bench``)
     - at most 0
     - 0
     - –
     - –
     - –
     - 
     - met
     - model
   * - Outputs unknown after reset, Icarus (``logic_reset``)
     - at most 0
     - 0
     - –
     - –
     - –
     - 
     - met
     - model
   * - Setup slack at the slow corner, 5% derate (``setup_slack_slow``, ns)
     - at least 0
     - 27.508
     - –
     - –
     - –
     - 
     - met
     - flow
   * - Hold slack at the slow corner, 5% derate (``hold_slack_slow``, ns)
     - at least 0
     - 0.511
     - –
     - –
     - –
     - 
     - met
     - flow
   * - Setup slack at the fast corner, 5% derate (``setup_slack_fast``, ns)
     - at least 0
     - 28.841
     - –
     - –
     - –
     - 
     - met
     - flow
   * - Hold slack at the fast corner, 5% derate (``hold_slack_fast``, ns)
     - at least 0
     - 0.182
     - –
     - –
     - –
     - 
     - met
     - flow
   * - Detailed routing violations of the trim logic (``route_violations``)
     - at most 0
     - 0
     - –
     - –
     - –
     - 
     - met
     - flow
   * - Reach of the balance word toward the side that cancels the untrimmed I/Q imbalance, over that imbalance (``balance_reach``)
     - at least 1.5
     - 1236.3
     - 18.141
     - 17.964
     - 11.608
     - 4.7463 (sample 1)
     - met
     - extracted layout
   * - RMS phase error of the decoder table against the corner's own gain law, with the VGA insertion phase against code and the law's shift over corners in it as well as the magnitude steps (``table_quantisation``, deg)
     - at most 0.8
     - 1.2205
     - 1.7881
     - 1.97
     - 1.4293
     - 
     - missed
     - extracted layout
   * - Least VCE of a selected VGA output transistor over the 32 states (``vga_headroom``, V)
     - at least 0.4
     - 1.0466
     - –
     - –
     - –
     - 
     - met
     - extracted layout
   * - DC current in the hybrid's H4 termination, worst state (``hybrid_dc_isolation``, uA)
     - at most 1
     - 0
     - –
     - –
     - –
     - 
     - met
     - extracted layout
   * - Steps of the balance DAC's Q unit current over I unit current, words 0 to 31, that rise; the model's balance law is read at five of these words (``balance_in_order``)
     - at least 31
     - 31
     - 31
     - 31
     - 31
     - 
     - met
     - schematic
   * - Decisions of detector, hold and comparator on transistors at balance words 0 and 31, both orders, that differ from the model's (``decision_agreement``)
     - at most 0
     - none
     - none
     - none
     - none
     - 
     - no figure
     - schematic
   * - Comparator offset and hold error together, at the trip point held at the I-only level of word 0 (``decision_error``, mV)
     - at least -3, at most 3
     - none
     - none
     - none
     - none
     - 4.379 (sample 5)
     - no figure, samples missed
     - schematic
   * - RMS phase error of the decoder table against the gain law that the trim bench fits at the corner (reported only) (``trim_quantisation``, deg)
     - no limit
     - 2.9618
     - 3.0606
     - 3.0944
     - 3.8065
     - 
     - reported, stretch
     - extracted layout
   * - Gain of the worst of the 32 states at mid word, before trim (``gain_worst_untrimmed``, dB)
     - no limit
     - 6.0811
     - 1.1212
     - 0.3494
     - 10.354
     - 
     - reported, stretch
     - extracted layout

A dash marks a corner at which the row is not run.

The standby current is measured at 85 C at every corner's process and supply.

The rows below have no figure, for the reason that the open items give:

- ``decision_agreement``: no value at slow_1p08V_m40C in the CI runs of commits 1edc882, 9efd6c6 and
  bd4ab1e: the decision testbench matched the model in all four decisions there, but then stopped
  because the comparator's trip lay outside its bisection bracket of +/-0.25 dB. With the -18 dBm
  trim tone the live level at that corner is 0.61 V, and the held node falls 19.6 mV short of it at
  the I-only level and 104 mV short at the Q-only level of word 31, because the sample switch no
  longer passes those levels with ss MOS at 1.08 V and -40 C; no attempt yet, the switch and the
  testbench's bracket both need work. Met at the other three corners (0 decisions unlike the model)
- ``decision_error``: no value at slow_1p08V_m40C for the same reason as decision_agreement (a hold
  error of about 20 mV at the I-only level there, against the 3 mV budget); 0.83 mV at typ_1p20V_27C
  and within the budget at the other two corners in the same run

The rows below are missed, as their open items say:

- ``table_quantisation``: missed: 1.22, 1.43, 1.97 and 1.79 deg at typ_1p20V_27C, fast_1p32V_m40C,
  slow_1p08V_85C and slow_1p08V_m40C (clean-clone CI run of commit bd4ab1e) against 0.8; three
  attempts: a table chosen on the first circuit's typical gain law (1.06 deg at typical with that
  circuit), a table from the present typical law, and tables chosen against all four corners' laws
  at once with phase and gain weighed from 1 deg a dB to 6.6 deg a dB (best 0.92 to 1.48 deg over
  the corners, at 1 dB of gain error); one table cannot follow the VGA's insertion phase against
  code as it moves over the corners, so the row stays missed
- ``decision_error_mismatch``: missed: 4.11, 4.29, 0.82, -2.52, 4.38, 2.46, -0.86 and -4.11 mV in
  samples 1 to 8 at typ_1p20V_27C (signoff sim of the decision_trip testbench, commit 149f2a8)
  against -3 to +3 mV; the comparator's own trip carries all but 0.1 to 0.3 mV of it, about 3.3 mV
  of sigma; by the kit's threshold mismatch its 8/0.5 um input pair alone gives about 1.6 mV, and
  its latch's offset is divided by a preamplifier gain of only 3.2. One attempt outside CI and not
  merged: an input pair of 24/0.5 um with 37.5 kohm loads (preamplifier gain 6.0) read 0.84, 0.87,
  -0.83 and 0.89 mV on samples 1, 2, 4 and 5, with the held node following live by 18 % against 6 %.
  The model's search cancels the offset in the mean of its two orders, and the search ends 6 codes
  apart at 10 mV (make record-offset), so TRIM_OK is not at risk at these offsets

Plots
-----

States before and after trim
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The 32 states at 28 GHz from the trim testbench, at the mid balance word and at the word that the
trim logic's search returned.

.. image:: plots/polar_states.png

Error against frequency
~~~~~~~~~~~~~~~~~~~~~~~

RMS phase and gain error over the 32 states from 26.5 to 29.5 GHz in the match testbench, at the mid
balance word (untrimmed), at ``typ_1p20V_27C``, ``slow_1p08V_m40C``, ``slow_1p08V_85C``,
``fast_1p32V_m40C``.

.. image:: plots/error_frequency.png

Input match
~~~~~~~~~~~

The match testbench keeps only the worst S11 in the band (grey), so the curves come from the
S-parameter sweeps of the stability testbench with 50 ohm ports, as the worst of the 32 states and
in standby.

.. image:: plots/s11.png

Wake-up
~~~~~~~

The 28 GHz output after STBY falls, demodulated over two periods and referred to the same state held
active from its operating point, for the state that woke last at each corner, or that was furthest
off 20 ns after STBY where some state did not wake within the record. The grey bands are 0.5 dB and
2 deg.

.. image:: plots/wake.png

Layout
~~~~~~

The drawn cells of the run measure ``vga`` 397.3 um by 362.5 um and ``dac4`` 45.4 um by 51.3 um.
Activ is shown green, GatPoly red, Metal1 blue, Metal2 orange, Metal3 cyan and MIM brown, with NWell
and pSD hatched.

.. image:: plots/layout_vga.png

.. image:: plots/layout_dac4.png

Tester procedure
================

The balance word is trimmed once per part on the production tester. The trim logic forces the
I-only and Q-only states, compares their detected amplitudes and sets BAL[4:0]. The tester supplies
the tone and the clock, starts the search, and reads and stores the result. In the field the stored
word is written back at every power-up through BAL_IN and BAL_WR.

Conditions
----------

.. list-table::
   :header-rows: 1
   :widths: 25 25 50

   * - Pin
     - Level
     - Note
   * - VDD
     - 1.08 to 1.32 V
     - the trim is valid at the supply it is run at; run it at the system's nominal supply
   * - IREF
     - 50 uA into the pin
     - the same source as in the system
   * - RFIN
     - 28 GHz tone, -18 dBm
     - 50 ohm source; in the model the level puts -11.4 dBm on RFOUT in the I-only state at
       typical and -16.8 dBm at slow_1p08V_85C
   * - RFOUT
     - 50 ohm load
     - the detector reads the output node, so the load must be present
   * - CLK
     - 20 MHz
     - the search's settling counts are set for this clock
   * - STBY
     - 0
     - must stay low for the whole search
   * - PHASE[4:0]
     - any
     - ignored while the search runs

The tone level is the one the logic testbench runs the model at (``model/params_typ.txt``). At
-20.6 dBm the I-only level at slow_1p08V_85C fell under the detector's floor and the search ended
with TRIM_OK low (a trim testbench run on a development branch, outside CI). The detector's range
around -18 dBm is not yet covered by a transistor run.

Sequence
--------

#. Power up with RST_N low. Hold RST_N low for at least two CLK cycles, then release it. BAL reads
   16, TRIM_DONE and TRIM_OK read 0.
#. Apply the tone, with STBY low, and wait at least 20 ns for the macro to wake. The search's I-only
   and Q-only states (0 and 8) come within 0.5 dB and 2 deg of their settled response in 3.6 to
   7.7 ns at the four corners, and every state that the wake testbench runs within 18.1 ns
   (``wake``, clean-clone CI run of commit bd4ab1e).
#. Raise TRIM_START for at least two CLK cycles. The logic synchronises it and starts on its rising
   edge. TRIM_DONE falls.
#. Wait for TRIM_DONE to rise. The search takes 262 CLK cycles (13.1 us at 20 MHz) in the logic
   testbench (CI run of commit 7d53ba1), so a wait of 300 cycles is enough. A part whose
   TRIM_DONE has not risen by then fails.
#. Read TRIM_OK and BAL[4:0]. If TRIM_OK is 1, store BAL in the system's non-volatile memory.
#. Remove the tone.

The whole step, reset to stored word, takes under 20 us of tester time.

In the field, write the stored word after every power-up: drive BAL_IN[4:0] with the word and hold
BAL_WR high for at least three CLK cycles. BAL follows BAL_IN while BAL_WR is high. BAL_WR is
ignored while a search runs.

What a failing part shows
-------------------------

TRIM_OK stays 0 when the result cannot be used. The tester reads the cause from the word and the
conditions.

.. list-table::
   :header-rows: 1
   :widths: 35 30 35

   * - Cause
     - BAL after TRIM_DONE
     - Likely fault
   * - No tone, or the I-only state reads no higher than both paths off
     - unchanged (16 after reset)
     - tone missing, detector or I path dead
   * - Either search ends at code 0 or 31
     - mean of the two codes
     - I/Q imbalance beyond the balance range, or a dead Q path
   * - The two codes differ by more than 8
     - mean of the two codes
     - comparator offset or hold error far beyond its 3 mV budget
   * - STBY rose during the search
     - unchanged
     - tester sequence; repeat the trim with STBY low

A part that fails for any cause but the last is rejected.

* SUPPLY AND REFERENCE
* The tester's IREF source: 50 uA with 1 Mohm and 1 pF of its own.
Vdd vdd 0 {vdd}
Vref_sense 0 iref_s 0
Iref iref_s iref 50u
Rref iref 0 1meg
Cref iref 0 1p

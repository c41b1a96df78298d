=============
Design faults
=============

Each note gives what failed, the cause and the fix. Runs are named by bench and corner.

Transient stalls on the kit's well diodes
=========================================

The mix, p1db and startup benches stopped with "Timestep too small" at tt, on nodes near the RF input
(rf_p, rf_n) or the supply branch. Runs without the isolated p-well diodes finished, and runs with them
showed time steps collapsing to 1e-16 s even when they finished.

- Cause: the kit's junction diodes (diode_pw2nd_05v5 and the parasitic pw2dn and ps2dn models) are level 3
  models with a series resistance near 1e-9 ohm. With the cathode on vdd, or on a deep n-well node, the
  solver lost its step after the RF or LO signal started. Moving the cathode behind a 2 kohm well tie
  helped the mix bench but not the start-up ramp.
- Fix: the isolated p-well junctions are carried as estimated capacitance on the RF pair and follower source
  nets in the top level (about 0.33 fF/um2, from the pw2dn model at its operating point). The extracted core
  will replace the estimate.

RF common-mode node slow to start
=================================

The startup bench at tt settled in 393 ns. v_rfcm was still 0.17 V short of its final value 400 ns after the
ramp, and with it the RF pair current.

- Cause: v_rfcm feeds the 2 x 50 ohm termination, so it charges the 12 pF of RF input coupling as well as its
  own decoupling, from a 50 uA replica.
- Fix: the replica runs at 200 uA (four PMOS copies) over 2.5 kohm, and its own decoupling is cut to 1 pF.

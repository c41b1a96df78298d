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

Quad gates and sources above the plan
=====================================

The op bench at tt put v_lob at 1.23 V and the quad gate high at 1.49 to 1.56 V, against the plan's 1.25 V and
its 1.4 V limit, and the startup bench showed the quad at 1.977 V across its terminals.

- Cause: the plan took about 0.5 V of Vgs for the switches. The kit's nfet_01v8 needs about 0.85 V with the body
  effect at a 0.6 V source, and the v_lob replica followed it with 0.4 V of IR drop on top.
- Fix: the replica's drop was cut to 0.25 V. The gate high is now 1.43 V at tt and the source plateau 0.58 V,
  which leaves the quad 0.9 V of Vds at tt.

Bias late at start-up
=====================

At ff_hot the startup bench showed the sinks off until about 85 ns, 35 ns after the ramp, while the LO buffer
already ran. The quad sources floated up with the RF drains through CC, the gates swung below ground, and the
quad saw 2.05 V.

- Cause: the 100 uA reference charged the gates of every L = 1 um mirror device, about 13 pF in all. v_lob, from a
  50 uA replica with 2 pF of decoupling, came up later still.
- Fix: the mirror devices went to L = 0.5 um at half the width (about 3.5 pF of gate), the reference lost its own
  decoupling capacitor, and the v_lob replica runs at 100 uA with 1 pF.

Quad drains kicked above vdd at start-up
========================================

With the bias fixed, the startup bench at ff_hot still gave 1.991 V. While the quad is off during the ramp its
drains sit at vdd behind 530 ohm, and the gate and source edges lifted them 11 mV above the 1.98 V supply.

- Cause: the IF tuning capacitor sat across the two drains, so it held no common mode.
- Fix: the tuning capacitance goes from each drain to vdd. With 1.2 pF per side the startup bench gives 1.979 V at
  ff_hot. The margin is under 1 mV, so this row stays under watch when the corners are closed.

Conversion gain under the budget
================================

The mix bench at tt gave 8.4 dB against the plan's 10.2 dB, and 6.03 dB at ff_hot against the 6 dB row.

- Cause: at 1.9 GHz the capacitance at the RT and quad source nodes takes a share of the RF current (0.52 reaches
  the quad against 0.65 planned), the first IF pole sat near 100 MHz instead of 150 MHz once the follower input
  network loaded it, and the 0.75 mA followers lost 1.5 dB into 2 kohm.
- Fix: the tuning capacitance was cut to 1.2 pF per side (first pole near 200 MHz) and the followers went to
  96 um at 1 mA. The gain is now 9.0 dB at tt and 6.6 dB at ff_hot, for 0.5 mA more supply current and 4 dB
  less sum-product rejection (35.4 dB at ff_hot).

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

Gain under 7 dB at fast, hot and low supply
===========================================

The mix bench at ff, low R and C, 85 C and 1.62 V gave 5.58 dB on the schematic, and 6.56 dB at ff_hot.

- Cause: the gain fell by 0.14 dB per 0.18 V of supply at tt and by more at fast and hot, because the RF pair
  (L = 0.15 um) had only about 0.5 V of Vds at 1.62 V, and its output resistance then sat beside RT. The
  resistor corners moved the gain by -1.3 and +0.7 dB at tt, since the gain goes with RC and with the RT share
  of the current split.
- Fix: the RF pair went to 204/0.18 um at the same current density (+0.6 dB at tt, +1.4 dB at the worst
  crossing), RC to 545 ohm (+0.17 dB, drop 0.38 V at slow, high R and 85 C), and the followers to 144 um
  (+0.06 and +0.09 dB). The lever table of the design report gives the others weighed.

Quad drains at the supply during the LO ramp
============================================

The startup bench gave 1.9795 V across a quad switch at ff_hot, against the project's 1.96 V limit.

- Cause: the cascode gate line vcn and v_lob were decoupled to vss, so they rose only as their replicas charged
  them. Until then the quad sinks carried no current, the drains sat at vdd, and the gate and source edges of
  the starting LO lifted them further.
- Fix: both decoupling capacitors (MIM) return to vdd, so the two lines rise with the supply ramp. The startup
  bench gives 1.85 to 1.93 V at every corner and crossing.

Quad sinks out of saturation in the LO crossings
================================================

At ss_cold the quad sources dipped to 0.41 V in the LO crossings, and at the P1dB level the quad sink current
sagged over the RF cycle.

- Cause: the v_lob replica put the quad sources only 0.25 V over a switch's Vgs, and at slow and cold the
  switches need the most Vgs.
- Fix: the replica's resistor drop went to 0.35 V, so the sources sit near 0.65 V on the plateau. The p1db bench
  now prints the least quad and follower sink current over the RF cycle at the last level under 1 dB.

LO chain stopped with 6 dB less LO
==================================

With -6 dBm of LO at ss_cold the lo_margin bench gave -62.7 dB of conversion gain: the buffer did not switch.

- Cause: self-biased at its trip point, a standard-threshold inverter at ss, -40 C and 1.62 V has Vtn + ``|Vtp|``
  close to vdd. It carried 1.5 uA and lost 5 dB at 1.85 GHz (AC run of the stage alone), so a 0.22 V input
  died in the chain.
- Fix: the first two stages of each phase are low-threshold devices (nfet_01v8_lvt 2/0.15, pfet_01v8_lvt
  6/0.35). The stage then carries 42 uA and gains 17.7 dB there. The gain moves by at most 0.01 dB between 0
  and -6 dBm at all 11 corner and crossing cases, and at ss_cold it holds to -14 dBm.

Resistor heads in the first drawn rf_gm
=======================================

The first layout of rf_gm drew each RE half 4 um wide with one row of 11 poly contacts per head, the two halves
apart at the ends of the pair, and 0.5 um source buses. A resistance extraction of that layout with Magic, run
outside the sign-off, put about 29 ohm between the RF pair's sources and each RE body, where the design has
none. The capacitance-only extraction of the sign-off cannot show this.

- Cause: the kit's res_generic_po model holds only the body between its markers. Each head added the poly
  between marker and contacts (6.7 ohm at 4 um) and the contacts (145 ohm each at tt, 13 ohm for 11), so
  each 20 ohm half carried about 40 ohm of heads in series. The src_c bus between the halves (59 um of
  0.5 um metal 2) and the far quarters' run along the 0.5 um source bus added more.
- Fix: RE is one 24 um wide stripe on the pair's axis, tapped in plain poly between its halves, so the signal
  crosses only the two end heads (two rows of 70 contacts, about 2.4 ohm each). The source buses are 1.4 um
  wide, src_p with metal 3 over it. The bodies are shortened to 15.3 ohm, so body, head, tap and wiring come
  to the designed 19.4 ohm per half. The termination is 12 um wide, its body 38.5 ohm with 10 ohm of heads.

src_p and src_n shorted in the redrawn rf_gm
============================================

The first build of the tapped RE stripe failed LVS of rf_gm: Magic found the src_p and src_n ports shorted.

- Cause: the drawing function returns the bottom pad first, and the script took it as the top one, so the
  metal 3 riser to the src_p bus started on the src_n head.
- Fix: the two pads are unpacked in the function's order. LVS of rf_gm matches.

Model IF path taken at the LO's idle point
==========================================

The first model bench fitted the IF poles from an AC run with the LO idle, and the model read 1.27 dB under the
whole transistor mixer at tt.

- Cause: with the LO idle the buffer rests at its self-biased point and all four switches conduct, which loads the
  quad drains more than the switching quad does. The transimpedance at 50 MHz was 365 ohm there and 404 ohm with
  the LO running. The share of the RF current reaching the IF was also taken from a least-squares fit of the whole
  commutated waveform, which weighs the sum products and read 0.5 dB low.
- Fix: the IF path is measured with the LO running, from seven current tones injected into the quad drains, and
  the share is read at 50 MHz, with the tanh fit setting Vsw only. The error is now within 0.02 dB at every corner.

Termination sized on the other kit model
========================================

The first size of the rf_input termination, three res_high_po_5p73 stripes a side with l = 1.45 um, gave
51.6 ohm a side at tt in an operating-point run, 3.3 percent over the design's 50 ohm.

- Cause: l came from the kit's fixed-width model, 68 ohm of ends and 56.46 ohm per um of body. The simulations
  read the kit's continuous model, which gives a 5.73 um stripe 58.8 ohm of heads and 56.7 ohm per um over
  l + 0.25 um.
- Fix: l = 1.36 um, 49.9 ohm a side at tt, 55.5 at ss_cold and 44.0 at ff_hot.

RF pair in the model's narrow-width bin
=======================================

The first redraw of rf_gm split each side into 68 fingers of 3 um, so that a gate fed from both ends would
read about 3 ohm. Its gm bench gave 10.85 mS at tt on the schematic, 0.8 dB under the 11.81 mS of the same
width in 6 um fingers.

- Cause: the kit's nfet_01v8 is binned by finger width, and a 3 um finger falls in a bin with a higher
  threshold at L = 0.18. The gm/ID tables were generated at 6 um fingers. 51 fingers of 4 um gave 11.60 mS.
- Fix: 40 fingers of 5.1 um (11.89 mS on the schematic), fed from both ends.

Drain quarters of the redrawn rf_gm left apart
==============================================

The first build of the redrawn rf_gm failed LVS: each of the four quarters' drains was a net of its own.

- Cause: each quarter's drain plate rises into its own RT leg and CC plate, and nothing joined the two A
  quarters or the two B quarters, where the first drawing had run both drain buses across the whole row.
- Fix: the two B sheets meet on the axis in metal 3, and a metal 4 line over the drain plates joins the two
  A sheets. The rf_gm layout fault leaves out one of that line's via arrays.

IIP2 under mismatch set by the quad switches
============================================

The first iip2 run of 16 mismatch samples at tt on the extracted core gave 948.3 ppm at 3 sigma (+37.7 to
+73.3 dBm, median near +45.6 dBm) against the 316.2 ppm (+45 dBm) row, while the matched circuit gave +81.4 dBm.

- Cause: the Vt step of each 48/0.15 quad switch, 1.9 mV at one sigma, puts an LO-frequency square wave on its
  pair's source node, which the blockers modulate through the switch's 1/gm and the quad folds onto the IF
  (design report, "IIP2 budget"). The switches held 94 to 98 percent of the budget on both views and the
  single-stripe RC loads the rest.
- Fix: 96/0.5 switches, lo_buffer's divider resized to keep 0.69 V peak to peak at the gates, and each RC load as
  four interdigitated stripes.

Quad source node carried twice in the extraction
================================================

The redrawn lo_quad with its edge dummies on the switch diffusion extracted in_p with 90 um2 of junction
against the 50 um2 drawn, and its conv bench gave 240.4 ohm at ff_hot against the 251 ohm row.

- Cause: Magic adds the whole source node's area again on each shorted dummy transistor.
- Fix: the dummy fingers stand on the field beside the diffusion, tied to vss. The extracted junctions now equal
  the schematic's (255.3 ohm at ff_hot).

Matched IM2 of the redrawn quad
===============================

The redrawn lo_quad first gave a matched product of 14.9 ppm (+71.6 dBm, iip2 at tt), 1.6 dB over the +70 dBm
row, against 4.8 ppm before the redraw.

- Cause: two parts, each found on a copy of that run's netlist. The out_p bus ran nearer the poly finger ends than
  out_n, so out_p picked up more of both LO nets (the couplings set equal gave 8.9 ppm). lo_buffer's divider, first
  sized with Cc at 0.36 pF, put 0.81 V peak to peak on the gates (Cc at 0.3 pF gave 8.8 ppm).
- Fix: a second grounded metal 2 line over the top of the switch ring, and Cc at 0.3 pF for 0.69 V peak to peak.
  The matched product is 5.8 ppm (+79.7 dBm).

IQ pair's quads at vdd during the supply ramp
=============================================

The first IQ pair gave 1.983 V across a quad switch at ff_hot and 2.06 V at ss_cold with 1.98 V (iq_startup,
against the 1.96 V row), where the single mixer keeps 1.94 V.

- Cause: two parts. The shared gate line carries both mixer_bias cells and the tails, so the ramped reference
  left the quad sinks off until vdd had reached its top, with the quad drains at vdd. And lo_iq's input bias
  (a 14/30 kohm divider through 10 kohm feeds) charged the 3.3 pF input couplings some 40 ns after the ramp, so the
  LO buffers stayed latched and their first edges lifted a quad gate over vdd.
- Fix: 5 pF from the gate line to vdd in iq_bias, and a 3.5/7.5 kohm divider with 3 kohm feeds in lo_iq. The pair
  now reads 1.709 V at ff_hot and 1.904 V at ss_cold with 1.98 V.

lo_iq's quadrature moved by its drawing
=======================================

The first drawing of lo_iq read 0.27, 0.21 and 0.60 degrees of I/Q phase error at tt, ss_cold and ff_hot against
-0.04, -0.21 and 0.21 degrees for its schematic.

- Cause: links of neighbouring phases ran 0.2 um apart across the trunk, 0.7 fF between s3a and s3d and between
  s3b and s3c against 0.13 fF on the other sides. Such a coupling acts as an extra polyphase branch.
- Fix: grounded metal 2 between the links, 0.1 to 0.2 fF each. The cell now reads 0.04, -0.01 and 0.38 degrees.

IQ image rejection under mismatch
=================================

The pair reads 34.85 dB at the mean less 3 sigma of 16 samples at tt, against the project's 35 dB, and 32.15 dB
over 64 samples.

- Cause: the LO buffers' own mismatch, 0.34 degrees at one sigma a buffer at tt, sets 0.53 of the 0.55 degrees of
  quadrature error (design report, "Image-rejection budget"). Twice the gain stages' swing removes an eighth of it.
- Fix: none yet. The single mixer's lo_buffer is used unchanged in this step; larger devices in its first stages
  are the fix, for the step that draws it. The row stands in signoff/pending.

lo_iq's bias divider shorted to the LO input
============================================

With the shorter divider and feed resistors of the start-up fix, LVS of lo_iq found vb joined to lo_p.

- Cause: the layout script hung the feed resistor from the coupling capacitor's upper edge, so a short stripe put
  its lower head, and the metal 4 strap of vb, across the capacitor's lo_p plate. The divider's upper head then
  sat low, and its vss strap ran through the polyphase.
- Fix: the feed's lower head stays under the capacitor, and the divider's vss strap rises in its own column to the
  gain stages' ring. LVS matches and the cell's row reads 0.042 degrees at tt.

=========================================
Folded down-conversion mixer, SKY130
=========================================

The IP is a current-folded double-balanced active mixer for a 1.9 GHz receiver. It converts the RF input to a
50 MHz IF with the LO at 1.85 GHz, and it drives 2 kohm differential. The RF input is AC-coupled through 6 pF MIM
capacitors and terminated 2 x 50 ohm in rf_input, ahead of the RF transconductor rf_gm. The transconductor and the
switching quad sit in separate stacks joined by 4 pF MIM coupling capacitors, so the quad carries only 0.6 mA a
side and its loads keep most of the 1.62 V supply. rf_input, rf_gm and lo_quad are drawn (159.2 x 51.2 um,
102.1 x 122.0 um and 57.0 x 56.6 um), and mixer_bias, lo_buffer and if_buffer are not drawn yet.

Every figure below names its source. "Extracted" means ``signoff run signoff/mixer.toml`` with rf_input, rf_gm and
lo_quad simulated from their capacitance-only extraction and the other blocks from their schematics. That view
signs off. "With resistance" means that the drawn cells keep Magic's resistance as well, outside CI.
``make rc`` runs the mixer's mix bench in that view, and each cell's row is run in it by ``signoff sim`` on a copy
of the cell's configuration with ``parasitics = "rc"``. "Schematic" means ``signoff sim ... --schematic``, and
"model" means the Verilog-A model fitted by the model bench of the signoff run. Every resistor of the three drawn
cells is a res_high_po stripe, whose kit model holds its heads, so every view simulates the heads. The corners
are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C).

Pins
====

.. list-table::
   :header-rows: 1
   :widths: 12 10 34 44

   * - Pin
     - Direction
     - Level
     - Impedance
   * - vdd
     - supply
     - 1.62 to 1.98 V; 10.92 / 10.62 / 11.41 mA at tt / ss_cold / ff_hot with the LO running (extracted, mix
       bench of the signoff run)
     - 
   * - vss
     - supply
     - ground; also the substrate and isolated p-well return
     - 
   * - ibias
     - input
     - 100 uA sunk into the pin from a reference; 0.82 / 0.86 / 0.79 V at tt / ss_cold / ff_hot (extracted,
       model bench's IF path run in the signoff run)
     - diode-connected cascode mirror, about 8.2 kohm at tt (same run)
   * - rf_p, rf_n
     - input
     - AC-coupled through 6 pF and terminated 2 x 50 ohm to the RF common-mode bias in rf_input; 100 ohm
       differential source
     - 118.0 ohm in parallel with 0.41 pF differential at 1.9 GHz (88 - j51 ohm, 11.4 dB return loss against
       100 ohm), extracted, model bench's front-end run at tt in the signoff run. rf_input's own signoff run,
       into a 296 fF stand-in for the rf_gm gates, gives 12.47 / 12.59 / 11.77 dB at tt / ss_cold / ff_hot
   * - lo_p, lo_n
     - input
     - AC-coupled into self-biased inverters; 0 dBm nominal from 100 ohm differential
     - 3384 - j3313 ohm a side at tt, 5049 - j4035 at ss_cold, 3025 - j2956 at ff_hot (1.85 GHz, 0 dBm),
       extracted, ``signoff sim signoff/mixer.toml lo_zin`` on the core before rf_input was drawn and rf_gm
       redrawn. It was not rerun, as the LO side did not change, and the model bench's LO admittance in the
       signoff run is unchanged. The port is not matched and reflects nearly all of the LO power
   * - if_p, if_n
     - output
     - source followers; common mode 0.77 / 0.48 / 1.07 V at tt / ss_cold / ff_hot (extracted, model bench's
       IF path run in the signoff run)
     - about 90 ohm a side, a hand estimate from the follower's 15 mS and its 24 ohm output resistor, not a
       run; rated for 2 kohm differential and 0.2 pF a side

Operating conditions
====================

- Supply 1.62 to 1.98 V, -40 to 85 C.
- Reference current 100 uA into ibias.
- LO 0 dBm available from 100 ohm differential. From -24 to +6 dBm, the ends of the sweep, the gain stays within
  0.010 dB of its 0 dBm value at tt and within 0.051 dB at ff_hot. At ss_cold it stays within 0.017 dB from -16
  to +6 dBm, and the LO chain stops at -20 dBm, where the gain is -35.9 dB (extracted, mix bench in
  ``make datasheet``, doc/gain_lo_power.png).
- RF source 100 ohm differential; load 2 kohm differential with 0.2 pF a side.
- vdd, ibias and the LO must ramp together over at least 50 ns. A 10 ns ramp put 1.98 V across a quad switch,
  at its rating, on the core before rf_input was drawn (design report, "Start-up and the supply ramp"). That
  study was not rerun.

Specification rows
==================

Extracted (signoff run) unless marked. The offset row holds the mean less and plus 3 sigma of 30 fixed-seed
mismatch samples, and the table gives the larger of the two in magnitude.

.. list-table::
   :header-rows: 1
   :widths: 32 16 12 12 12 16

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Conversion gain (dB)
     - at least 6
     - 9.76
     - 11.45
     - 7.52
     - extracted; 9.63 at tt and 7.41 at ff_hot with resistance (``make rc``)
   * - Conversion gain, stretch (dB)
     - at least 9 at tt
     - 9.76
     - 
     - 
     - extracted, met; 9.63 with resistance (``make rc``)
   * - Input P1dB (dBm)
     - at least -12 at tt
     - -10.91
     - -11.94
     - -9.97
     - extracted; ss_cold and ff_hot in a stretch row (at least -12), met
   * - IIP3 (dBm)
     - at least -4
     - 1.80
     - 2.17
     - 1.09
     - model
   * - Model against transistors (dB)
     - within 1
     - -0.008
     - -0.014
     - 0.001
     - model less extracted
   * - Sum-product rejection (dB)
     - at least 25
     - 40.05
     - 43.17
     - 36.37
     - extracted
   * - Output offset, 3 sigma (mV)
     - within 30 at tt
     - 12.7
     - 
     - 
     - extracted; 11.3 on the schematic
   * - Supply current (mA)
     - at most 15 at tt
     - 10.92
     - 10.62
     - 11.41
     - extracted
   * - Quad load drop (V)
     - at most 0.4
     - 0.324
     - 0.362
     - 0.284
     - extracted
   * - LO bias loop phase margin (deg)
     - at least 45
     - 89.3
     - 86.0
     - 93.3
     - extracted
   * - Start-up settling (ns)
     - at most 1000
     - 198
     - 236
     - 159
     - extracted
   * - SSB noise figure, stretch (dB)
     - at most 16
     - 15.99
     - 15.40
     - 16.87
     - extracted, .noise estimate; met at tt and ss_cold, missed at ff_hot

The noise figure is an estimate from ``.noise`` with the quad held in each of its states, because ngspice has no
periodic noise analysis. On the schematic it is 15.57, 15.02 and 16.42 dB at tt, ss_cold and ff_hot, so ff_hot
misses the stretch row in both views. On the core before rf_input was drawn, the RF pair, the quad sinks and
switches and RE gave most of it (design report, "Noise"). That split was not rerun on the redrawn core.

Only the extracted view signs off. ``make rc`` runs the mix bench at three cases in both views:

.. list-table:: Conversion gain, ``make rc`` (dB)
   :header-rows: 1

   * - Case
     - Extracted, capacitance only
     - With resistance
     - Difference
   * - tt
     - 9.756
     - 9.629
     - -0.127
   * - ff_hot
     - 7.521
     - 7.413
     - -0.108
   * - ff_hot, 1.62 V
     - 7.099
     - 6.979
     - -0.120

The with-resistance view keeps every case above the 6 dB row. rf_gm alone with resistance costs 0.30 dB of gain at
tt in Magic's view (design report, "Resistance of the drawn rf_gm"). ss_cold and the other rows were not run
with resistance.

Compression and intercept
=========================

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input P1dB, transistors, extracted (dBm)
     - -10.91
     - -11.94
     - -9.97
   * - Input P1dB, transistors, schematic (dBm)
     - -11.55
     - -12.53
     - -10.46
   * - Input P1dB, model (dBm)
     - -10.55
     - -11.31
     - -9.75
   * - IIP3, model (dBm)
     - 1.80
     - 2.17
     - 1.09

The extracted P1dB is from the signoff run, and the p1db bench in ``make datasheet`` gives the same figures
(doc/gain_compression.png). The model's figures are from the model bench of the signoff run. P1dB sits 0.83 dB
lower at tt than in the previous issue of this datasheet (-10.08 dBm) and 1.0 dB lower at ss_cold and ff_hot,
with the gain nearly unchanged. The termination is now simulated at its full 50 ohm, and the earlier
generic-poly termination was simulated at its 38.5 ohm body, so the earlier figure in available power was about
0.8 dB optimistic.

The two-tone of the whole transistor mixer at tt (two_tone bench in ``make datasheet``, tones at 1.90 and
1.91 GHz at -30 and -25 dBm each, IM3 at 40 and 70 MHz over 200 ns) gives an IIP3 of -1.34 dBm on the worse side
and -1.27 dBm on the other, extracted. That is 3.1 dB under the model's 1.80 dBm and 2.7 dB over the -4 dBm row.

.. image:: gain_compression.png

.. image:: two_tone.png

Offset
======

The systematic offset without mismatch is 0.015, 0.012 and 0.014 mV at tt, ss_cold and ff_hot (model bench of
the signoff run). With mismatch, 30 samples at tt give -12.7 to 11.3 mV at 3 sigma about the mean on the extracted
core (signoff run) and -11.3 to 10.5 mV on the schematic. System runs should take 12.7 mV.

Crossings
=========

``make crossings`` (extracted, with mix once more on the schematic) at the crossings of the ranges:

.. list-table::
   :header-rows: 1

   * - Crossing (transistors, R and C, temperature, supply)
     - Gain, extracted (dB)
     - Gain, schematic (dB)
     - Quad load drop (V)
     - Quad terminal voltage (V)
   * - ff, low, 85 C, 1.62 V
     - 7.10
     - 8.00
     - 0.281
     - 1.549
   * - ss, high, 85 C, 1.62 V
     - 9.63
     - 10.55
     - 0.381
     - 1.592
   * - tt, low, 85 C, 1.62 V
     - 7.58
     - 8.44
     - 0.282
     - 1.581
   * - ff, low, -40 C, 1.98 V
     - 10.07
     - 10.79
     - 0.270
     - 1.873
   * - ss, low, 85 C, 1.62 V
     - 7.79
     - 8.62
     - 0.283
     - 1.599
   * - ss, low, -40 C, 1.98 V
     - 9.64
     - 10.37
     - 0.271
     - 1.931
   * - ff, high, 85 C, 1.62 V
     - 8.77
     - 9.84
     - 0.377
     - 1.542
   * - ff, high, -40 C, 1.98 V
     - 11.89
     - 12.72
     - 0.360
     - 1.911

The gain moves by at most 0.014 dB at -6 dBm of LO at every crossing, start-up settles within 240 ns and the LO
bias loops keep at least 85.6 degrees. The lowest gain is at ff, low R and C, 85 C and 1.62 V, where ``make rc``
gives 6.98 dB with resistance against 7.10 dB extracted. At ss, high R and C, -40 C and 1.98 V, the signoff run
gives a quad terminal voltage of 1.952 V, 8 mV under the project's limit of 1.96 V.

.. image:: gain_lo_power.png

.. image:: if_spectrum.png

Behavioural model
=================

model/folded_mixer.va (``make model`` compiles it with OpenVAF into build/model/folded_mixer.osdi) has the pins
of the transistor top level, so it drops into the same fixture. The card below is the tt fit of the model bench
in the signoff run, and the model run of ``make datasheet`` gives the same fit:

.. code-block:: spice

   .control
   pre_osdi build/model/folded_mixer.osdi
   .endc
   ndut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n mixer_model
   .model mixer_model folded_mixer g1=11.61m g3=46.56m i2=0.5971m kc=444.4 vsw=0.1719
   + fp1=160.8meg fp2=1.015g vos=14.9u vcm=0.770 rrf=118.0 crf=0.410p
   + rlo=13.26k clo=6.35f rbias=8.21k idd=10.91m

It computes v_if = Kc tanh(v_lo / Vsw) clip(G1 v_rf - G3 v_rf^3, I2) + Vos through poles at f1 and f2, from the
differential pin voltages. The defaults in model/folded_mixer.va are this card. The fits at the three corners, by
the model bench of the signoff run from block runs on the extracted core:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g1 (mS)
     - 11.61
     - 12.66
     - 10.30
   * - g3 (mA/V^3)
     - 46.6
     - 42.3
     - 52.5
   * - i2 (mA)
     - 0.597
     - 0.602
     - 0.593
   * - kc (ohm)
     - 444.4
     - 509.9
     - 379.5
   * - vsw (mV)
     - 171.9
     - 197.7
     - 153.7
   * - fp1, fp2 (MHz)
     - 160.8, 1015
     - 129.5, 834
     - 204.5, 1268
   * - vos (mV)
     - 0.015
     - 0.012
     - 0.014
   * - vcm (V)
     - 0.770
     - 0.476
     - 1.066
   * - rrf (ohm), crf (pF)
     - 118.0, 0.410
     - 126.3, 0.361
     - 110.2, 0.478
   * - rlo (kohm), clo (fF)
     - 13.3, 6.4
     - 16.5, 4.2
     - 11.8, 7.1
   * - rbias (kohm), idd (mA)
     - 8.21, 10.91
     - 8.60, 10.61
     - 7.89, 11.41

The model's tanh acts on the LO pin voltage with no limiting buffer in front of it, so its gain falls with the LO
power. With the fit of the core before rf_input was drawn it fell by 0.56 dB at -6 dBm of LO, and that run was
not repeated with this fit. The transistors move by at most 0.008 dB there (lo_margin bench, signoff run). Use the
model at the nominal 0 dBm of LO. It holds no noise and no mismatch, and its offset is the systematic one, so
system runs should add the 12.7 mV at 3 sigma above.

Layout
======

.. image:: layout.png

rf_input holds the two 6 pF coupling pairs and the termination, three res_high_po stripes a side between dummy
stripes, mirrored about the cell's axis. In rf_gm the RF pair is four common-centroid quarters of 20 fingers of
5.1 um, each in its own isolated p-well with dummy fingers, and every finger is fed from both ends. 2RE is twelve
res_high_po stripes across the quarter boundaries, and each quarter carries one RT leg and one 2 pF CC plate. The
quad pairs are cross-coupled in a common-centroid row. Each cell has zero DRC errors and an LVS match in its own
sign-off (``signoff run signoff/rf_input.toml``, ``signoff run signoff/rf_gm.toml`` and
``signoff run signoff/lo_quad.toml``), which also gives its own row. The schematic and with-resistance figures
of the rows are from runs of the same benches in those views:

.. list-table::
   :header-rows: 1

   * - Cell row
     - tt
     - ss_cold
     - ff_hot
   * - rf_input, input return loss (dB), extracted
     - 12.47
     - 12.59
     - 11.77
   * - rf_input, schematic / with resistance
     - 13.01 / 12.42
     - 13.18 / 12.43
     - 12.19 / 11.87
   * - rf_gm, gm (mS), extracted
     - 11.63
     - 12.20
     - 10.59
   * - rf_gm, schematic / with resistance
     - 12.29 / 11.27
     - 12.85 / 11.81
     - 11.21 / 10.28
   * - lo_quad, transimpedance (ohm), extracted
     - 301
     - 327
     - 270

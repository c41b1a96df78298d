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
     - 9.80
     - 11.49
     - 7.53
     - extracted; 9.73 at tt and 7.44 at ff_hot with resistance (``make rc``)
   * - Conversion gain, stretch (dB)
     - at least 9 at tt
     - 9.80
     -
     -
     - extracted, met; 9.73 with resistance (``make rc``)
   * - Input P1dB (dBm)
     - at least -12 at tt
     - -10.55
     - -11.38
     - -9.62
     - extracted; ss_cold and ff_hot in a stretch row (at least -12), met
   * - IIP3 (dBm)
     - at least -4
     - -0.86
     - -1.67
     - 0.00
     - model; the whole transistor mixer gives -0.90, -1.65 and 0.05
   * - Model against transistors (dB)
     - within 1
     - 0.005
     - -0.003
     - 0.013
     - model less extracted
   * - IIP2, matched (dBm)
     - at least +70 at tt (project)
     - +79.69
     -
     -
     - extracted
   * - IIP2 under mismatch (dBm)
     - +45 at 3 sigma at tt (project)
     - +48.9
     -
     -
     - extracted, 201.7 ppm at the pins, mean plus 3 sigma of 16 samples; +48.4 over 64 samples (``make iip2``)
   * - Sum-product rejection (dB)
     - at least 25
     - 41.20
     - 44.08
     - 37.63
     - extracted
   * - Output offset, 3 sigma (mV)
     - within 30 at tt
     - 5.6
     -
     -
     - extracted; 4.5 on the schematic
   * - Supply current (mA)
     - at most 15 at tt
     - 11.41
     - 11.07
     - 11.91
     - extracted
   * - Quad load drop (V)
     - at most 0.4
     - 0.324
     - 0.362
     - 0.282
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
     - 16.69
     - 15.91
     - 17.79
     - extracted, .noise estimate; met at ss_cold, missed at tt and ff_hot

The noise figure is an estimate from ``.noise`` with the quad held in each of its states, because ngspice has no
periodic noise analysis. On the schematic it is 16.10, 15.42 and 17.10 dB at tt, ss_cold and ff_hot. The 96/0.5
quad switches that hold the IIP2 rows raised it by 0.5 to 0.9 dB (design report, "Noise").

Only the extracted view signs off. ``make rc`` runs the mix bench at three cases with each drawn cell in Magic's
resistance view alone and with all of them:

.. list-table:: Conversion gain, ``make rc`` (dB)
   :header-rows: 1

   * - Case
     - Extracted, capacitance only
     - With resistance on every drawn cell
     - Difference
   * - tt
     - 9.803
     - 9.733
     - -0.070
   * - ff_hot
     - 7.534
     - 7.438
     - -0.096
   * - ff_hot, 1.62 V
     - 7.207
     - 7.063
     - -0.144

The with-resistance view keeps every case above the 6 dB row. rf_gm alone with resistance costs 0.30 dB of gain at
tt in Magic's view, and lo_quad alone gains 0.19 dB, most of it from Magic's reading of its gate fingers (design
report, "Resistance of the drawn rf_gm"). ss_cold and the other rows were not run with resistance.

Compression and intercept
=========================

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input P1dB, transistors, extracted (dBm)
     - -10.55
     - -11.38
     - -9.62
   * - Input P1dB, transistors, schematic (dBm)
     - -11.07
     - -12.04
     - -10.23
   * - Input P1dB, model (dBm)
     - -11.07
     - -12.09
     - -10.14
   * - IIP3, transistors, extracted (dBm)
     - -0.90
     - -1.65
     - 0.05
   * - IIP3, model (dBm)
     - -0.86
     - -1.67
     - 0.00

The extracted P1dB is from the signoff run, and the p1db bench in ``make datasheet`` gives the same figures
(doc/gain_compression.png). The IIP3 of the transistors is the two-tone of the whole mixer (tones at 1.90 and
1.91 GHz, -25 dBm each, IM3 at 40 and 70 MHz over 200 ns) that the model bench of the signoff run makes at each
corner, and the model's is the same two-tone on the fitted model. They agree within 0.05 dB. doc/two_tone.png is
the two_tone bench of ``make datasheet`` at tt (-30 and -25 dBm a tone), which gives -0.92 dBm on the worse side.

.. image:: gain_compression.png

.. image:: two_tone.png

Offset
======

The systematic offset without mismatch is -0.048, -0.054 and -0.038 mV at tt, ss_cold and ff_hot (model bench of
the signoff run). With mismatch, 30 samples at tt give -5.6 to 5.6 mV at 3 sigma about the mean on the extracted
core (signoff run) and -4.5 to 4.3 mV on the schematic. System runs should take 5.6 mV.

Second-order intercept
======================

Two blockers at 1.975 and 2.025 GHz, -25 dBm available each, put their second-order product on the 50 MHz IF
(iip2 bench, extracted core, tt). The product is referred to the RF pins through the gain of the same deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Source
   * - IIP2, matched circuit (dBm)
     - +79.69
     - signoff run
   * - Bench floor (uV at the IF)
     - 0.22
     - matched run with tolerances 100 times tighter (``make iip2-budget``)
   * - IIP2 under mismatch, mean plus 3 sigma of the product (dBm)
     - +48.4 (214.0 ppm)
     - ``make iip2``, 64 samples
   * - IIP2 under mismatch, mean, median and worst sample (dBm)
     - +60.9, +59.7, +47.7
     - ``make iip2``, 64 samples
   * - IIP2 under mismatch, mean plus 3 sigma (dBm)
     - +48.9 (201.7 ppm)
     - signoff run, 16 samples; the row holds +45 dBm (316.2 ppm)

No sample of the 64 falls under +45 dBm and three fall under +50 dBm. The quad switches set the spread (design
report, "IIP2 budget").

.. image:: iip2_histogram.png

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
     - 7.21
     - 8.13
     - 0.278
     - 1.585
   * - ss, high, 85 C, 1.62 V
     - 9.04
     - 10.02
     - 0.383
     - 1.597
   * - tt, low, 85 C, 1.62 V
     - 7.24
     - 8.16
     - 0.281
     - 1.602
   * - ff, low, -40 C, 1.98 V
     - 10.08
     - 10.81
     - 0.267
     - 1.912
   * - ss, low, 85 C, 1.62 V
     - 7.10
     - 8.00
     - 0.283
     - 1.608
   * - ss, low, -40 C, 1.98 V
     - 9.65
     - 10.36
     - 0.270
     - 1.945
   * - ff, high, 85 C, 1.62 V
     - 9.26
     - 10.27
     - 0.377
     - 1.575
   * - ff, high, -40 C, 1.98 V
     - 12.20
     - 13.00
     - 0.358
     - 1.942

The gain moves by at most 0.010 dB at -6 dBm of LO at every crossing, start-up settles within 240 ns and the LO
bias loops keep at least 84.6 degrees. The lowest gain is at ss, low R and C, 85 C and 1.62 V (7.10 dB extracted).
At ff, low R and C, 85 C and 1.62 V ``make rc`` gives 7.06 dB with resistance against 7.21 dB extracted. The quad
terminal voltage at start-up reads 1.951 V at ss, high R and C, -40 C and 1.98 V (signoff run) and 1.962 V at
ss, low R and C, 85 C and 1.98 V (``make crossings``), 2 mV over the project's limit of 1.96 V, which is listed as
open.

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
   .model mixer_model folded_mixer g1=11.47m g3=83.49m i2=0.5969m kc=453.2 tsw=6.35p vlim=14m
   + fp1=139.6meg fp2=978.7meg vos=-48.1u vcm=0.770 rrf=117.2 crf=0.410p
   + rlo=13.26k clo=6.35f rbias=8.21k idd=11.40m

It computes i_rf = G1 v_rf - G3 v_rf^3, each half held at or above -I2, switches it with w, where
tsw w' + w = tanh(v_lo / vlim) is a limited LO, and passes Kc w (i_p - i_n) + Vos through poles at f1 and f2, from
the differential pin voltages. G3 is fitted from the compression of the whole transistor mixer. The defaults in
model/folded_mixer.va are this card. The fits at the three corners, by the model bench of the signoff run from
runs on the extracted core:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g1 (mS)
     - 11.47
     - 12.53
     - 10.16
   * - g3 (mA/V^3)
     - 83.5
     - 101.2
     - 66.4
   * - i2 (mA)
     - 0.597
     - 0.603
     - 0.588
   * - kc (ohm)
     - 453.2
     - 518.9
     - 385.9
   * - tsw (ps)
     - 6.35
     - 8.20
     - 6.27
   * - fp1, fp2 (MHz)
     - 139.6, 979
     - 114.3, 805
     - 176.0, 1223
   * - vos (mV)
     - -0.048
     - -0.054
     - -0.038
   * - vcm (V)
     - 0.770
     - 0.476
     - 1.068
   * - rrf (ohm), crf (pF)
     - 117.2, 0.410
     - 125.4, 0.361
     - 109.4, 0.479
   * - rlo (kohm), clo (fF)
     - 13.3, 6.4
     - 16.5, 4.2
     - 11.8, 7.1
   * - rbias (kohm), idd (mA)
     - 8.21, 11.40
     - 8.60, 11.06
     - 7.89, 11.90

Against the whole transistor mixer at the same corner the model's gain differs by 0.005, -0.003 and 0.013 dB,
its IIP3 by 0.040, -0.021 and -0.045 dB, and its gain over -6, 0 and +6 dBm of LO by at most 0.010, 0.007 and
0.015 dB. It holds no noise and no mismatch, and its offset is the systematic one, so system runs should add the
5.6 mV at 3 sigma above and take the IIP2 under mismatch from the section above.

IQ pair
=======

The IQ pair (ip/iq_mixer.spice) puts two paths of this mixer on one RF input and drives their quads in quadrature
from lo_iq, a three-stage RC polyphase filter with a matched gain stage for each phase. iq_bias holds the one
100 uA reference for both paths. The two IF outputs are combined outside the IP (I + jQ keeps the 1.9 GHz tone
and rejects the image at 1.8 GHz). rf_input, rf_gm, lo_quad and lo_iq (213.3 x 168.8 um) are drawn; mixer_bias,
lo_buffer, if_buffer and iq_bias are not drawn yet. "Extracted" below means ``signoff run signoff/iq_mixer.toml``
with the four drawn cells simulated from their capacitance-only extraction.

.. list-table::
   :header-rows: 1
   :widths: 16 10 74

   * - Pin
     - Direction
     - Level
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V; 24.73 / 23.92 / 26.00 mA at tt / ss_cold / ff_hot with the LO running (extracted)
   * - ibias
     - input
     - 100 uA, ramped with vdd over at least 50 ns
   * - rf_p, rf_n
     - input
     - as the single mixer; 8.7 / 8.9 / 8.3 dB of return loss against 100 ohm at tt / ss_cold / ff_hot
       (74 - j63 ohm at tt; iq_input_match bench, ``make iq-datasheet``)
   * - lo_p, lo_n
     - input
     - 0 dBm nominal from 100 ohm differential, AC-coupled through 3.3 pF into the polyphase filter; the LO
       source's harmonics must sit at least 40 dB under the carrier, because the filter turns a harmonic partly
       into the wrong sequence
   * - if_i_p, if_i_n, if_q_p, if_q_n
     - output
     - each pair as the single mixer's if_p, if_n, into 2 kohm differential and 0.2 pF a pin; Q lags I by
       90 degrees for an RF tone above the LO

.. list-table:: IQ pair, extracted (signoff run), rows of signoff/iq_mixer.toml
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain of each path, I / Q (dB), at least 6
     - 9.24 / 9.24
     - 10.97 / 10.97
     - 6.92 / 6.92
   * - image rejection without mismatch (dB), at least 40
     - 75.4
     - 62.5
     - 50.7
   * - image rejection at -6 dBm of LO (dB), at least 35
     - 70.3
     - 62.8
     - 50.7
   * - gain change from 0 to -6 dBm of LO (dB), at most 0.5
     - 0.001
     - 0.001
     - 0.006
   * - supply current (mA), at most 25 at tt
     - 24.73
     - 23.92
     - 26.00
   * - start-up settling (ns), largest quad terminal voltage (V)
     - 177, 1.633
     - 224, 1.690
     - 131, 1.709

Under mismatch at tt the image rejection is 34.85 dB at the mean less 3 sigma of 16 samples (signoff run) and
32.15 dB over 64 samples (``make iq-mismatch``, mean 49.1 dB, median 48.4 dB, worst 40.35 dB, none under 35 dB),
against the project's 35 dB. That row is not met and stands in signoff/pending: the LO buffers' own mismatch sets
0.53 of the 0.55 degrees of quadrature error at one sigma (design report, "Image-rejection budget"). The two
paths' offsets differ by 3.1 mV at one sigma over 16 samples, so each path draws its own mismatch.

.. image:: iq_histogram.png

Without mismatch the image rejection stays at 67.0 to 76.0 dB at tt, 61.6 to 63.2 dB at ss_cold and 50.7 to
51.1 dB at ff_hot from -12 to +6 dBm of available LO (extracted, ``make iq-datasheet``); the gain stages and the
buffers limit, so the rejection barely follows the LO power.

.. image:: iq_lo_power.png

Layout
======

.. image:: layout.png

rf_input holds the two 6 pF coupling pairs and the termination, three res_high_po stripes a side between dummy
stripes, mirrored about the cell's axis. In rf_gm the RF pair is four common-centroid quarters of 20 fingers of
5.1 um, each in its own isolated p-well with dummy fingers, and every finger is fed from both ends. 2RE is twelve
res_high_po stripes across the quarter boundaries, and each quarter carries one RT leg and one 2 pF CC plate. The
quad pairs (96/0.5 switches) are cross-coupled in a common-centroid row, and each RC load is four res_high_po
stripes interdigitated with the other's. Each cell has zero DRC errors and an LVS match in its own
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
     - 11.31
     - 11.43
     - 10.76
   * - rf_input, schematic / with resistance
     - 11.77 / 11.26
     - 11.94 / 11.31
     - 11.13 / 10.83
   * - rf_gm, gm (mS), extracted
     - 11.63
     - 12.20
     - 10.59
   * - rf_gm, schematic / with resistance
     - 12.29 / 11.27
     - 12.85 / 11.81
     - 11.21 / 10.28
   * - lo_quad, transimpedance (ohm), extracted
     - 287
     - 313
     - 255
   * - lo_quad, schematic / with resistance
     - 296 / 300
     - 322 / 326
     - 263 / 267

lo_iq, the IQ pair's LO cell, draws the polyphase filter's four phases as 90-degree turns of one quarter, with
grounded metal 2 between neighbouring phases' links, and its two gain stages as mirror images. Its own row, the
I/Q phase error at 1.85 GHz into the LO buffers, reads 0.042, -0.012 and 0.378 degrees extracted (within 1,
``signoff run signoff/lo_iq.toml``), and 0.127 degrees at tt with Magic's resistance (``make lo-iq-rc``).

rf_input's row is taken into the extracted rf_gm's gate input at 1.9 GHz (425 fF with 1982 ohm on g_p, 419 fF with
2534 ohm on g_n at tt).

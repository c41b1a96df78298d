=========================================
Folded down-conversion mixer, SKY130
=========================================

The IP is a current-folded double-balanced active mixer for a 1.9 GHz receiver. It converts the RF input to a
50 MHz IF with the LO at 1.85 GHz, and it drives 2 kohm differential. The RF transconductor and the switching
quad sit in separate stacks joined by 4 pF MIM coupling capacitors, so the quad carries only 0.6 mA a side and
its loads keep most of the 1.62 V supply. rf_gm and lo_quad are drawn (159.2 x 128.4 um and 57.0 x 56.6 um), and
mixer_bias, lo_buffer and if_buffer are not drawn yet.

Every figure below names its source. "Extracted" means ``signoff run signoff/mixer.toml`` with rf_gm and lo_quad
simulated from their capacitance-only extraction and the other blocks from their schematics, "schematic" means
``signoff sim ... --schematic``, and "model" means the Verilog-A model fitted by the model bench of the same run.
The corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R
and C). No extraction here holds the series resistance of the generic-poly resistor heads and the gate bus,
which takes about 0.7 dB of gain at tt and 0.5 dB at ff_hot (design report, "Resistor heads").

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
       bench)
     - 
   * - vss
     - supply
     - ground; also the substrate and isolated p-well return
     - 
   * - ibias
     - input
     - 100 uA sunk into the pin from a reference; 0.82 / 0.86 / 0.79 V at tt / ss_cold / ff_hot (extracted,
       model bench's IF path run)
     - diode-connected cascode mirror, about 8.2 kohm at tt
   * - rf_p, rf_n
     - input
     - AC-coupled through 6 pF; 100 ohm differential source
     - 94.1 ohm in parallel with 0.49 pF differential at 1.9 GHz (72 - j40 ohm, 11 dB return loss against
       100 ohm), extracted, model bench's front-end run at tt
   * - lo_p, lo_n
     - input
     - AC-coupled into self-biased inverters; 0 dBm nominal from 100 ohm differential
     - 3384 - j3313 ohm a side at tt, 5049 - j4035 at ss_cold, 3025 - j2956 at ff_hot (1.85 GHz, 0 dBm),
       extracted, lo_zin bench. The port is not matched and reflects nearly all of the LO power
   * - if_p, if_n
     - output
     - source followers; common mode 0.77 / 0.48 / 1.07 V at tt / ss_cold / ff_hot (extracted, model bench's
       IF path run)
     - about 90 ohm a side, an estimate from the follower's 15 mS and its 24 ohm output resistor; rated for
       2 kohm differential and 0.2 pF a side

Operating conditions
====================

- Supply 1.62 to 1.98 V, -40 to 85 C.
- Reference current 100 uA into ibias.
- LO 0 dBm available from 100 ohm differential. The gain stays within 0.04 dB of its 0 dBm value from -24 to
  +6 dBm at tt and ff_hot (the ends of the sweep) and within 0.03 dB from -16 to +6 dBm at ss_cold, where the LO
  chain stops at -20 dBm (extracted, mix bench in ``make datasheet``, doc/gain_lo_power.png).
- RF source 100 ohm differential; load 2 kohm differential with 0.2 pF a side.
- vdd, ibias and the LO must ramp together over at least 50 ns. A 10 ns ramp puts 1.98 V across a quad switch,
  at its rating (design report, "Start-up and the supply ramp").

Specification rows
==================

Extracted (signoff run) unless marked. The offset is the mean plus 3 sigma of 30 fixed-seed mismatch samples.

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
     - 9.70
     - 11.50
     - 7.31
     - extracted
   * - Conversion gain, stretch (dB)
     - at least 9 at tt
     - 9.70
     - 
     - 
     - extracted, met
   * - Input P1dB (dBm)
     - at least -12 at tt
     - -10.08
     - -10.95
     - -8.92
     - extracted; ss_cold and ff_hot printed only
   * - IIP3 (dBm)
     - at least -4
     - 1.49
     - 2.06
     - 1.17
     - model
   * - Model against transistors (dB)
     - within 1
     - -0.005
     - -0.012
     - 0.000
     - model less extracted
   * - Sum-product rejection (dB)
     - at least 25
     - 40.07
     - 43.17
     - 36.40
     - extracted
   * - Output offset, 3 sigma (mV)
     - within 30 at tt
     - 12.6
     - 
     - 
     - extracted; 9.8 on the schematic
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
     - 197
     - 234
     - 158
     - extracted
   * - SSB noise figure, stretch (dB)
     - at most 16
     - 17.00
     - 16.37
     - 17.83
     - extracted, .noise estimate; missed

The noise figure is an estimate from ``.noise`` with the quad held in each of its states, because ngspice has no
periodic noise analysis. The RF pair, the quad sinks and switches and RE give most of it (design report, "Noise").

Compression and intercept
=========================

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Input P1dB, transistors (dBm)
     - -10.08
     - -10.95
     - -8.92
   * - Input P1dB, model (dBm)
     - -9.86
     - -10.52
     - -8.92
   * - IIP3, model (dBm)
     - 1.49
     - 2.06
     - 1.17

The two-tone of the whole transistor mixer at tt (``make two-tone``, tones at 1.90 and 1.91 GHz at -30 and
-25 dBm each, IM3 at 40 and 70 MHz over 200 ns) gives an IIP3 of -0.37 dBm, extracted, 1.9 dB under the model.

.. image:: gain_compression.png

.. image:: two_tone.png

Offset
======

The systematic offset without mismatch is 0.04 mV at every corner (model bench). With mismatch, 30 samples at tt
give -11.8 to 12.6 mV at 3 sigma about the mean on the extracted core and 9.8 mV on the schematic. System runs
should take 12.6 mV.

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
     - 6.89
     - 7.57
     - 0.281
     - 1.549
   * - ss, high, 85 C, 1.62 V
     - 9.58
     - 10.37
     - 0.381
     - 1.592
   * - tt, low, 85 C, 1.62 V
     - 7.41
     - 8.09
     - 0.282
     - 1.581
   * - ff, low, -40 C, 1.98 V
     - 9.81
     - 10.29
     - 0.270
     - 1.872
   * - ss, low, 85 C, 1.62 V
     - 7.62
     - 8.29
     - 0.283
     - 1.599
   * - ss, low, -40 C, 1.98 V
     - 9.48
     - 10.02
     - 0.271
     - 1.931
   * - ff, high, 85 C, 1.62 V
     - 8.74
     - 9.58
     - 0.377
     - 1.542
   * - ff, high, -40 C, 1.98 V
     - 11.85
     - 12.47
     - 0.360
     - 1.910

The gain moves by at most 0.010 dB at -6 dBm of LO at every crossing, start-up settles within 238 ns and the LO
bias loops keep at least 85.6 degrees.

.. image:: gain_lo_power.png

.. image:: if_spectrum.png

Behavioural model
=================

model/folded_mixer.va (``make model`` compiles it with OpenVAF into build/model/folded_mixer.osdi) has the pins
of the transistor top level, so it drops into the same fixture:

.. code-block:: spice

   .control
   pre_osdi build/model/folded_mixer.osdi
   .endc
   ndut vdd 0 ibias rf_p rf_n lo_p lo_n if_p if_n mixer_model
   .model mixer_model folded_mixer g1=11.56m g3=62.9m i2=0.597m kc=444.8 vsw=0.181

It computes v_if = Kc tanh(v_lo / Vsw) clip(G1 v_rf - G3 v_rf^3, I2) + Vos through poles at f1 and f2, from the
differential pin voltages. Its defaults are the tt fit. The other corners, fitted by the model bench from block
runs on the extracted core:

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ff_hot
   * - g1 (mS)
     - 11.56
     - 12.77
     - 10.06
   * - g3 (mA/V^3)
     - 62.9
     - 57.0
     - 61.0
   * - i2 (mA)
     - 0.597
     - 0.602
     - 0.593
   * - kc (ohm)
     - 444.8
     - 509.5
     - 380.2
   * - vsw (mV)
     - 180.7
     - 203.1
     - 165.2
   * - fp1, fp2 (MHz)
     - 160.3, 1015
     - 129.1, 834
     - 204.0, 1268
   * - vos (mV)
     - 0.043
     - 0.042
     - 0.040
   * - vcm (V)
     - 0.770
     - 0.476
     - 1.066
   * - rrf (ohm), crf (pF)
     - 94.2, 0.487
     - 98.2, 0.421
     - 92.1, 0.560
   * - rlo (kohm), clo (fF)
     - 13.3, 6.4
     - 16.5, 4.2
     - 11.8, 7.1
   * - rbias (kohm), idd (mA)
     - 8.21, 10.91
     - 8.60, 10.61
     - 7.89, 11.41

The model's tanh acts on the LO pin voltage with no limiting buffer in front of it, so its gain falls by 0.56 dB at
-6 dBm of LO, where the transistors hold within 0.011 dB. Use it at the nominal 0 dBm of LO. It holds no noise and
no mismatch, and its offset is the systematic one, so system runs should add the 12.6 mV at 3 sigma above.

Layout
======

.. image:: layout.png

The RF pair is interdigitated and common-centroid with dummies in its isolated p-wells, RT and RC are interleaved
with dummy ends, and the quad pairs are cross-coupled in a common-centroid row. Both cells have zero DRC
errors and an LVS match in their own sign-off (``signoff run signoff/rf_gm.toml`` and
``signoff run signoff/lo_quad.toml``).

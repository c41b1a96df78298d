=============
Design report
=============

From 3.3 V to 1.8 V
===================

The mixer follows the folded topology of "A Current Folded Down Conversion Mixer in 0.18 μ CMOS" (V. Karam,
Carleton University, 2003). That design ran from 3.3 V, and its plain Gilbert cell reached only about 5 dB of gain
(section 4.3.2) before the transconductor was moved into a stack of its own (section 4.4). We keep the topology and
the frequency plan, but at 1.62 to 1.98 V almost every margin of the original has to be budgeted again. The values
of this design in the table below are the plan's. They will be replaced by simulated ones as the blocks are run.

What changed and why:

- **Headroom stack.** The RF pair, its sinks and RT form one stack, with the sink tops at 0.50 V and the RF drains at
  1.20 V at tt (0.96 V at ss_cold). The quad stack needs at least 0.45 V for its sink in the LO crossings, 0.30 V
  of Vds, 0.26 V of IF swing at P1dB and the load drop, which adds up to 1.41 V against the 1.62 V minimum supply.
  The reference spent about 0.8 V on its load in the Gilbert budget of section 4.3.1, and the folded version gained
  about 1.5 V more (section 4.4). At 1.8 V neither margin exists.
- **Load drop limit.** The DC drop across each quad load is held to 0.4 V. We plan 0.32 V at tt (I2 x RC), which
  grows to about 0.35 V at ss_cold and 0.37 V with high res_high_po at 85 C. The reference dropped 1.0 V
  (IBias2 x RC from its Table 3).
- **Gain target.** The specification asks for 6 dB at every corner on extracted transistors (9 dB at tt as a
  stretch), where the reference met 10 dB at one condition. With RC capped by the drop, the gain comes from a
  lower 1/gm + RE instead (33 + 20 ohm per side). Our estimate also keeps the factor RT/(RT + 1/gm_sw), because
  RT is small enough to take a third of the RF current, which the perfect-switch gain of section 4.5.3 leaves out.
  The plan gives 10.2 dB at tt and 8.1 dB at ff_hot.
- **Split-source degeneration.** Each RF source has its own 2.5 mA sink and 2RE sits between the two sources. The
  degeneration then carries only signal current and costs no DC headroom.
- **Isolated p-wells, body tied to source.** The RF pair and the IF followers have their sources near 0.5 V or
  higher. In the substrate their body effect would raise the threshold and lose gain through gmb, so both are
  placed in isolated p-wells with the body tied to the source.
- **Capacitive-divider LO drive.** The quad source follows whichever gate is high, so it is set on the LO plateau.
  A coupling capacitor and shunt divider bring the LO to 0.6 to 0.8 V peak to peak around v_lob. The plan held
  the gate high to 1.4 V; the simulated level is given below. A full-swing gate would leave the quad under 0.1 V of Vds at P1dB and put 1.98 V
  across it when the LO starts.
- **Two IF poles.** The reference tuned its 1 kohm loads with 2 pF and saw 32 dB of sum-product rejection
  (section 5.1.3). With RC near half that value and resistors that move by about 15 percent, one pole low enough
  for 25 dB at ff_hot would cost IF gain. We place a first pole near 150 MHz at the quad load and a second near
  600 MHz at the follower gates, for about 43 dB at tt and 39 dB at ff_hot.
- **Source followers.** As in section 4.6, NMOS followers drive the 2 kohm differential load. Each runs from a
  sink and keeps at least 0.25 V for it at ss_cold. The first cut raised the sink from the planned 0.75 mA to
  1 mA, and the follower to 96 um, for gain.

Note that the gm/ID tables of the kit's nfet_01v8 give the RF pair about 0.81 V of Vgs at tt for 1/gm = 33 ohm
at 2.5 mA (L = 0.15 um), more than the first node table assumed. The gate-side levels (v_rfcm, v_lob) are
therefore among the first planned values that simulation will replace.

.. list-table:: Reference design (report, Tables 2 and 3) against this design (plan)
   :header-rows: 1
   :widths: 30 35 35

   * - Item
     - Reference, 0.18 um
     - This design, SKY130 (plan)
   * - Supply, temperature
     - 3.3 V
     - 1.62 to 1.98 V, -40 to 85 C
   * - RF, LO, IF
     - 1.9 GHz, 1.85 GHz, 50 MHz
     - 1.9 GHz, 1.85 GHz, 50 MHz
   * - RF pair
     - W/L = 40/0.18 um, IBias1 = 4 mA each
     - nfet_01v8, 2 x 2.5 mA
   * - RF load
     - RCC = 400 ohm
     - RT = 240 ohm
   * - Degeneration
     - RE = 70 ohm
     - 2RE = 40 ohm between the sources
   * - Coupling capacitor
     - CCC = 3 pF
     - CC = 4 pF
   * - Quad
     - W/L = 60/0.18 um, IBias2 = 1 mA
     - nfet_01v8, I2 = 0.6 mA per pair
   * - Quad load
     - RC = 1 kohm, CC = 2 pF (tuning)
     - RC = 530 ohm, Ctune for 150 MHz
   * - Quad load drop
     - 1.0 V
     - 0.32 V at tt, at most 0.4 V
   * - Conversion gain
     - at least 10 dB
     - at least 6 dB at every corner, 10.2 dB planned at tt
   * - Input P1dB
     - at least -5.6 dBm
     - at least -12 dBm at tt, near -10 dBm planned
   * - IIP3
     - at least 5 dBm
     - at least -4 dBm, from the model
   * - SSB noise figure
     - at most 10 dB
     - at most 16 dB (stretch), about 13.5 dB estimated
   * - Supply current
     - at most 15 mA
     - at most 15 mA at tt, 13.0 mA planned

Gain: estimate against simulation
=================================

The perfect-switch estimate is

  Av = (2/pi) RC/(1/gm + RE) RT/(RT + 1/gm_sw)

with RT the transconductor load and 1/gm_sw the source impedance of the conducting switch. The budget bench
takes gm, gm_sw, RT and RC from the operating point with the quad held (gates at v_lob +- 0.35 V), RE as drawn (20 ohm), and the losses
that the estimate leaves out from AC runs of the same circuit. The figures are from
``signoff sim signoff/mixer.toml budget --schematic`` and the simulated gain from ``signoff run
signoff/mixer.toml``, both on the schematic.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - gm of the RF pair, 1/gm (ohm)
     - 31.7
     - 28.3
     - 35.2
   * - gm_sw of a conducting switch, 1/gm_sw (ohm)
     - 128
     - 113
     - 136
   * - RT, RC (ohm)
     - 240, 530
     - 266, 587
     - 212, 468
   * - Perfect-switch estimate (dB)
     - 12.6
     - 14.7
     - 10.3
   * - Current split into the quad at 1.9 GHz, simulated (resistive)
     - 0.52 (0.65)
     - 0.55 (0.70)
     - 0.50 (0.61)
   * - Input coupling and termination (dB)
     - -0.6
     - -0.5
     - -0.8
   * - First IF pole at 50 MHz (dB)
     - -0.6
     - -0.8
     - -0.4
   * - Followers into 2 kohm (dB)
     - -1.2
     - -1.1
     - -1.4
   * - Conversion gain, transient (dB)
     - 9.0
     - 11.0
     - 6.6

The capacitive part of the split costs 1.9 dB at tt, and it is the largest loss that the estimate does not hold.
Summing the listed losses gives 8.2 dB at tt against 9.0 dB from the transient, because during the LO crossings
both switches of a pair conduct and the quad's source impedance is lower than that of one switch.

Operating point
===============

Node voltages with the LO running and RF idle, averaged or taken as extremes over 20 ns, from
``signoff sim signoff/mixer.toml op`` on the schematic. The plan's targets are in parentheses.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - RF sink top
     - 0.49 (0.50)
     - 0.48 (0.50)
     - 0.50 (0.50)
   * - RF gate, v_rfcm
     - 1.28 (1.05)
     - 1.34 (1.24)
     - 1.21 (0.95)
   * - RF drain
     - 1.21 (1.20)
     - 0.96 (0.96)
     - 1.46 (1.45)
   * - v_lob
     - 1.07
     - 1.13
     - 1.00
   * - Quad gate high
     - 1.43 (1.25)
     - 1.47 (1.28)
     - 1.38 (1.27)
   * - Quad source on the plateau
     - 0.58 (0.75)
     - 0.53 (0.60)
     - 0.63 (0.85)
   * - Quad source in the LO crossings
     - 0.49 (at least 0.45)
     - 0.41 (at least 0.45)
     - 0.55 (at least 0.45)
   * - Quad drain
     - 1.48 (1.48)
     - 1.26 (1.26)
     - 1.70 (1.70)
   * - IF output
     - 0.75 (0.88)
     - 0.46 (0.46)
     - 1.05 (1.25)
   * - Supply current (mA)
     - 10.8
     - 10.5
     - 11.1

The gate-side levels sit 0.1 to 0.25 V above the plan, because the kit's nfet_01v8 needs about 0.8 V of Vgs where
the plan took 0.5 V. The quad source is set by the v_lob replica, 0.25 V over a switch's Vgs, so it lands lower
than planned. That gives the quad more Vds, and the least Vds at the P1dB level is 0.60 V at tt. At ss_cold the
source dips to 0.41 V in the LO crossings, under the plan's 0.45 V. The gain and drop rows hold at ss_cold, but
the sink's behaviour in the dip has not been looked at on its own yet.

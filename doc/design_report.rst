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
  A coupling capacitor and shunt divider bring the LO to 0.6 to 0.8 V peak to peak around v_lob, which keeps the
  gate high at or below 1.4 V. A full-swing gate would leave the quad under 0.1 V of Vds at P1dB and put 1.98 V
  across it when the LO starts.
- **Two IF poles.** The reference tuned its 1 kohm loads with 2 pF and saw 32 dB of sum-product rejection
  (section 5.1.3). With RC near half that value and resistors that move by about 15 percent, one pole low enough
  for 25 dB at ff_hot would cost IF gain. We place a first pole near 150 MHz at the quad load and a second near
  600 MHz at the follower gates, for about 43 dB at tt and 39 dB at ff_hot.
- **Source followers.** As in section 4.6, NMOS followers drive the 2 kohm differential load. Each runs from a
  0.75 mA sink and keeps at least 0.25 V for it at ss_cold.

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

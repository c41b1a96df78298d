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
  1 mA, and the follower to 96 um, for gain. Closing the corners took it to 144 um.
- **Longer RF pair.** At 1.62 V the RF pair keeps only about 0.5 V of Vds, and at L = 0.15 um its output
  resistance then loads RT. The pair is 204/0.18 um at the same current density.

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
takes gm, gm_sw, RT and RC from the operating point with the quad held (gates at v_lob +- 0.35 V), RE as drawn,
and the losses that the estimate leaves out from AC runs of the same circuit. The budget bench probes devices by
name, so it runs on the schematic only: ``signoff sim signoff/mixer.toml budget --schematic``. The transient gain
beside it is from ``signoff sim signoff/mixer.toml mix --schematic`` at the same corner.

.. list-table::
   :header-rows: 1

   * - Step
     - tt
     - ss_cold
     - ff_hot
   * - gm of the RF pair, 1/gm (ohm)
     - 29.9
     - 26.9
     - 33.5
   * - gm_sw of a conducting switch, 1/gm_sw (ohm)
     - 128
     - 113
     - 138
   * - RT, RC (ohm)
     - 240, 543
     - 266, 600
     - 212, 479
   * - Perfect-switch estimate (dB)
     - 13.1
     - 15.1
     - 10.8
   * - Current split into the quad at 1.9 GHz, simulated (resistive)
     - 0.60 (0.65)
     - 0.61 (0.70)
     - 0.58 (0.61)
   * - Input coupling and termination (dB)
     - -0.9
     - -0.7
     - -1.2
   * - First IF pole at 50 MHz (dB)
     - -0.7
     - -0.9
     - -0.4
   * - Followers into 2 kohm (dB)
     - -1.1
     - -1.0
     - -1.3
   * - Conversion gain, transient (dB)
     - 10.4
     - 12.1
     - 8.0

RE is the drawn body, 15.3 ohm a half (see "Resistor heads" below). The capacitive part of the split costs 0.8 dB
at tt, and summing the listed losses gives 9.6 dB against 10.4 dB from the transient, because during the LO
crossings both switches of a pair conduct and the quad's source impedance is lower than that of one switch.

Operating point
===============

Node voltages with the LO running and RF idle, averaged or taken as extremes over 20 ns, from
``signoff sim signoff/mixer.toml op`` on the extracted core. The plan's targets are in parentheses.

.. list-table::
   :header-rows: 1

   * - Node (V)
     - tt, 1.8 V
     - ss_cold, 1.62 V
     - ff_hot, 1.98 V
   * - RF sink top
     - 0.50 (0.50)
     - 0.48 (0.50)
     - 0.50 (0.50)
   * - RF gate, v_rfcm
     - 1.30 (1.05)
     - 1.34 (1.24)
     - 1.26 (0.95)
   * - RF drain
     - 1.21 (1.20)
     - 0.96 (0.96)
     - 1.46 (1.45)
   * - v_lob
     - 1.17
     - 1.23
     - 1.11
   * - Quad gate high, low
     - 1.53, 0.83 (1.25)
     - 1.57, 0.88 (1.28)
     - 1.49, 0.76 (1.27)
   * - Quad source, highest and lowest over the LO cycle
     - 0.66, 0.57 (0.75)
     - 0.61, 0.50 (0.60)
     - 0.72, 0.65 (0.85)
   * - Quad drain
     - 1.47 (1.48)
     - 1.25 (1.26)
     - 1.70 (1.70)
   * - IF output
     - 0.77 (0.88)
     - 0.47 (0.46)
     - 1.07 (1.25)
   * - Supply current (mA)
     - 10.9
     - 10.6
     - 11.4

The gate-side levels sit above the plan, because the kit's nfet_01v8 needs about 0.8 V of Vgs where the plan took
0.5 V. The v_lob replica now drops 0.35 V over a switch's Vgs, so the quad source stays at 0.50 V or more in the
LO crossings at ss_cold (0.41 V in the first cut), and the gate high reaches 1.57 V, above the plan's 1.4 V. The
quad keeps 0.64 V of Vds at ss_cold, and its largest terminal voltage is held by the quad_terminal_voltage rows.

Gain over the ranges
====================

The first cut gave 5.58 dB at ff, low R and C, 85 C and 1.62 V. Runs of the mix bench at tt, each with one
quantity moved, located the spread:

- res and cap corners: -1.32 dB at low R and C, +0.72 dB at high, because the gain goes with RC and with the RT
  share of the current split;
- temperature: -0.71 dB at 85 C and +1.06 dB at -40 C;
- supply: -0.14 dB at 1.62 V and +0.10 dB at 1.98 V, growing to about 1 dB at fast, low R and C and 85 C.

Holding the LO buffer at 1.8 V while the rest ran at 1.62 V moved the gain by -0.07 dB at the worst crossing, so
the gate swing that the divider takes from vdd is not the cause. Raising only the RF pair's load supply by
0.36 V gave +0.74 dB there. The RF pair (L = 0.15 um) had about 0.5 V of Vds at 1.62 V, and its output
resistance sat beside RT.

Each lever below was applied alone to the circuit of its time and run with the mix bench on the schematic at tt
and at the worst crossing (ff, low R and C, 85 C, 1.62 V). The RT lever was not simulated.

.. list-table::
   :header-rows: 1
   :widths: 34 10 10 46

   * - Lever
     - tt (dB)
     - worst (dB)
     - Choice
   * - RF pair 170/0.15 to 204/0.18 um, same current density
     - +0.6
     - +1.4
     - taken; it removes most of the supply sensitivity
   * - RC 530 to 545 ohm (l = 8.3 um)
     - +0.17
     - +0.17
     - taken; the drop is 0.381 V at slow, high R and C, 85 C (0.384 V for 548 ohm, +0.25 dB, left)
   * - Followers 96 to 144 um at 1 mA
     - +0.06
     - +0.09
     - taken, after the RF pair change (+0.18 and +0.2 dB before it)
   * - RE 20 to 15 ohm a half
     - +0.8
     - +0.65
     - left; P1dB at tt would fall about as much as the gain rises, to about -10.9 dBm (estimate)
   * - RE as metal or res_high_po
     - 
     - 
     - left; metal moves by 0.32 %/K (about -0.3 dB at 85 C), and res_high_po's modelled ends are 68 ohm
   * - Quad switches 48 to 64 um
     - +0.11
     - +0.2
     - left; a third more load on the LO buffer
   * - Ctune 24.5 to 20 um (first pole higher)
     - +0.12
     - +0.07
     - left; sum-product rejection at ff_hot is the smallest margin after gain
   * - Follower output resistor 25 to 6 ohm
     - +0.14
     - +0.14
     - left; it keeps the 0.2 pF pin load off the follower source
   * - LO buffer held at 1.8 V (probe)
     - 
     - -0.07
     - no change; the divider's swing is not the cause
   * - RT 240 to 360 ohm with a third of the RF current from a PMOS source (estimate)
     - 
     - about +1.1
     - left; the resistive split rises from 0.65 to 0.74, but the source adds noise and drain capacitance on a
       node whose split is already capacitive
   * - v_lob replica drop 0.25 to 0.35 V, bias decoupling to vdd
     - 
     - -0.07
     - taken, for the sinks and the start-up (below)

The gain now moves by -0.15 dB at 1.62 V and -0.73 dB at 85 C at tt on the schematic.

Corners and crossings
=====================

``make crossings`` runs mix, lo_margin, startup, lo_drive and lo_loop at eight crossings of the specification's
ranges, with rf_gm and lo_quad extracted, and mix once more on the schematic
(``signoff/crossings/run.sh build/crossings 4``, 9 minutes on 8 cores). Its last run, on the final circuit, gave:

.. list-table::
   :header-rows: 1
   :widths: 26 10 10 9 9 9 9 9

   * - Crossing (transistors, R and C, temperature, supply)
     - gain, extracted (dB)
     - gain, schematic (dB)
     - drop (V)
     - gain shift at -6 dBm LO (dB)
     - quad max (V)
     - settling (ns)
     - loop margin (deg)
   * - ff, low, 85 C, 1.62 V
     - 6.89
     - 7.57
     - 0.281
     - 0.007
     - 1.549
     - 158
     - 92.1
   * - ss, high, 85 C, 1.62 V
     - 9.58
     - 10.37
     - 0.381
     - 0.003
     - 1.592
     - 238
     - 91.6
   * - tt, low, 85 C, 1.62 V
     - 7.41
     - 8.09
     - 0.282
     - 0.010
     - 1.581
     - 159
     - 88.0
   * - ff, low, -40 C, 1.98 V
     - 9.81
     - 10.29
     - 0.270
     - 0.004
     - 1.872
     - 152
     - 94.7
   * - ss, low, 85 C, 1.62 V
     - 7.62
     - 8.29
     - 0.283
     - 0.010
     - 1.599
     - 160
     - 90.0
   * - ss, low, -40 C, 1.98 V
     - 9.48
     - 10.02
     - 0.271
     - 0.006
     - 1.931
     - 157
     - 85.6
   * - ff, high, 85 C, 1.62 V
     - 8.74
     - 9.58
     - 0.377
     - 0.006
     - 1.542
     - 235
     - 93.5
   * - ff, high, -40 C, 1.98 V
     - 11.85
     - 12.47
     - 0.360
     - 0.003
     - 1.910
     - 229
     - 95.3

No crossing misses a locked row or a row of the project's own. The stretch gain row (9 dB, typical only) is
printed as missed at four crossings (three of them on the schematic too), where it does not apply. The LO gate swing stays between 0.61 and 0.79 V peak
to peak, the 20 to 80 percent edges under 47 ps and the duty error under 1.2 percent (lo_drive). lo_drive's own
quad_vmax_v reads 1.98 V at the 1.98 V crossings, because its stand-alone quad has no current and its drains sit
at vdd against the bulk.

Three crossings are kept as rows of signoff/mixer.toml: conversion gain at ff_hot with vdd = 1.62 V, the quad
load drop at ss_cold with temp = 85 C (at most 0.39 V), and the quad terminal voltage at ff_hot with
temp = -40 C. A fourth, the quad terminal voltage at ss_cold with vdd = 1.98 V, came from the review of the
changed plan.

Start-up and the supply ramp
============================

The startup bench ramps vdd, the reference and the LO together over 50 ns. The quad_terminal_voltage rows take
the largest voltage between any two terminals of a quad switch, the bulk at 0 V included. With the cascode gate
line and v_lob decoupled to vdd (MIM capacitors), both follow the ramp, the sinks conduct early, and the largest
terminal voltage is 1.74, 1.59 and 1.90 V at tt, ss_cold and ff_hot, and 1.87 V at ff, -40 C, 1.98 V (signoff
run). At ss, high R and C, -40 C and 1.98 V it is 1.952 V (``signoff sim signoff/crossings/crossings.toml startup
--corner ss_cold --at vdd=1.98``), 8 mV under the project's limit.

A 10 ns ramp gives 1.979 to 1.980 V at ff_hot, at ff with -40 C and at ss_cold with 1.98 V: the bias lines
cannot charge in 10 ns, and the quad drains sit at vdd against the bulk. That is at the 1.98 V rating and not
over it, but it misses the project's 20 mV margin, so the datasheet will ask for a supply ramp of at least 50 ns.

Compression and the sinks
=========================

The p1db bench steps the RF level through -30, -20, -16, -13, -11, -9, -7 and -4 dBm. At each corner it prints
the least current of each quad sink and follower sink over the RF cycle at the last level under 1 dB. The sink
current dips at every LO crossing even at idle, so the bench holds the loaded run against the idle (-30 dBm) run
at the same instant, and prints the largest fall as a percentage of the idle mean. It also prints the same fall
at -11 dBm, the project's P1dB target, at every corner.

.. list-table::
   :header-rows: 1

   * - p1db bench
     - tt
     - ss_cold
     - ff_hot
   * - P1dB, extracted (dBm)
     - -10.08
     - -10.95
     - -8.92
   * - P1dB, schematic (dBm)
     - -10.38
     - -11.37
     - -9.18
   * - Least quad Vds at the last level under 1 dB, extracted (V)
     - 0.52
     - 0.31
     - 0.70
   * - Quad sink fall, extracted (percent)
     - 1.54
     - 1.87
     - 2.92
   * - Follower sink fall, extracted (percent)
     - 0.44
     - 3.32
     - 0.56
   * - Quad sink fall at -11 dBm, extracted (percent)
     - 1.54
     - 1.87
     - 2.31

The last level under 1 dB is -11 dBm at all three corners, so both readings agree there except at ff_hot, where
it is -9 dBm.

Noise
=====

The noise bench gives 17.00, 16.37 and 17.83 dB at tt, ss_cold and ff_hot on the extracted core, against the
16 dB stretch row. We split its figure by device with the kit's per-device output of ``.noise`` on the bench's own
circuit (quad held, 1.9 GHz on the RF side, 50 MHz on the IF side, both quad states averaged). This split is a
study run outside the sign-off, and its sums equal the bench's figure at every corner. The shares below are of
the noise factor, and the source's own part (the image and harmonic bands, 2.47) counts as noise in the SSB
figure.

.. list-table:: Shares of the noise factor, extracted core (percent)
   :header-rows: 1

   * - Contributor
     - tt
     - ss_cold
     - ff_hot
   * - RF pair M1, M2
     - 31
     - 29
     - 31
   * - Quad sinks XMs3, XMs4
     - 13
     - 14
     - 12
   * - Quad switches
     - 10
     - 9
     - 10
   * - RE
     - 8
     - 10
     - 7
   * - Termination
     - 7
     - 7
     - 6
   * - RC
     - 6
     - 5
     - 8
   * - RF sinks XMs1, XMs2
     - 5
     - 8
     - 3
   * - Source, image and harmonic bands
     - 5
     - 6
     - 4
   * - RT
     - 5
     - 4
     - 5
   * - if_buffer Rs
     - 5
     - 4
     - 6
   * - Followers (mostly flicker at 50 MHz)
     - 3
     - 3
     - 4
   * - Follower sinks, cascodes, bias, Ro
     - 2
     - 2
     - 3
   * - Noise figure (dB)
     - 17.00
     - 16.37
     - 17.83

The source, the two drawn cells and the termination alone give 15.55, 14.80 and 16.38 dB. The schematic blocks
cannot bring ff_hot under 16 dB even if they made no noise at all, so the row needs a change in rf_gm or lo_quad
(or more gain ahead of the quad) at that corner. The cascode of each quad sink adds almost nothing, because the
mirror device's noise passes it at 1.9 GHz.

The first cut was the first attempt at this row (16.5 and 17.3 dB at tt and ff_hot on the schematic). Two more
attempts, on the schematic blocks, were simulated with the noise, mix and p1db benches on the extracted core
(``signoff sim signoff/mixer.toml BENCH --corner C``), the mix bench including its crossing rows. Neither was
kept.

- **Degenerated quad sinks.** XMc3 and XMc4 are removed, and XMs3 and XMs4 (60/0.5 um) get 400 ohm of
  res_high_po (w = 5.73, l = 5.78 um) in their sources. They mirror their own reference leg, a 5/0.5 um diode
  with 4.8 kohm (l = 81.6 um) fed with 50 uA by a PMOS copy (40/0.5 um) from vbp, its gate decoupled to vdd by
  1 pF. The sinks' share falls from 6.4 to 1.8 of the noise factor at tt, and the figure by 0.41 to 0.44 dB.
  The 50 uA feed follows the supply and the PMOS has only 0.46 V at ss_cold, so the quad current moves from
  0.549 mA at ss_cold to 0.646 mA at ff_hot (0.593 to 0.602 mA with the cascoded mirror). The p1db bench probes
  XMc3 and XMc4, and the planted quad sink fault patches XMs3, so both would have to follow the change.
- **Degenerated quad sinks and half Rs.** As above, with Rs at 200 ohm (l = 2.25 um) and Cs unchanged. The
  figure falls by another 0.12 to 0.15 dB, but the second pole moves up and the sum-product rejection loses
  about 5 dB at every corner (31.4 dB at ff_hot).

.. list-table:: Attempts, extracted core
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - Present circuit
     - Degenerated quad sinks
     - Also half Rs
   * - Noise figure, tt / ss_cold / ff_hot (dB)
     - 17.00 / 16.37 / 17.83
     - 16.59 / 15.94 / 17.40
     - 16.46 / 15.83 / 17.26
   * - Conversion gain, tt / ss_cold / ff_hot (dB)
     - 9.70 / 11.50 / 7.31
     - 9.68 / 11.31 / 7.46
     - 9.72 / 11.37 / 7.49
   * - Sum-product rejection, tt / ss_cold / ff_hot (dB)
     - 40.07 / 43.17 / 36.40
     - 40.07 / 43.18 / 36.35
     - 34.75 / 37.69 / 31.37
   * - Supply current, tt / ss_cold / ff_hot (mA)
     - 10.92 / 10.62 / 11.41
     - 10.97 / 10.56 / 11.58
     - 10.97 / 10.56 / 11.58
   * - Quad load drop, tt / ss_cold / ff_hot (V)
     - 0.324 / 0.362 / 0.284
     - 0.325 / 0.330 / 0.309
     - 0.325 / 0.330 / 0.309
   * - Gain at ff_hot, 1.62 V (dB)
     - 6.89
     - 6.93
     - 6.96
   * - Quad load drop at ss_cold, 85 C (V)
     - 0.381
     - 0.367
     - 0.367
   * - Input P1dB at tt (dBm)
     - -10.08
     - -10.03
     - -10.03
   * - Quad and follower sink fall at tt (percent)
     - 1.54, 0.44
     - 1.42, 0.42
     - 1.42, 0.45
   * - Quad terminal voltage at start-up, tt / ss_cold / ff_hot (V)
     - 1.736 / 1.588 / 1.896
     - 1.574 / 1.588 / 1.729
     - 
   * - Quad terminal voltage at ff_hot, -40 C and at ss_cold, 1.98 V (V)
     - 1.872, 1.952
     - 1.771, 1.747
     - 

The degenerated sinks keep every row and every margin of the project, and meet 16 dB at ss_cold only. They
conduct early in the supply ramp, so the largest quad terminal voltage falls by up to 0.2 V. They were not kept,
because they miss the row at tt and ff_hot and trade the quad current's accuracy over the corners for 0.4 dB of a
stretch figure. The figure at ff_hot is set by the RF pair (31 percent), the quad switches and RE,
which are drawn.

LO margin
=========

The first two stages of each LO buffer phase are low-threshold devices. The lo_margin bench runs the mix deck at
0 and -6 dBm of available LO, and the gain moves by 0.006, 0.004 and 0.003 dB at tt, ss_cold and ff_hot and by
at most 0.010 dB at the crossings. At ss_cold the gain holds within 0.02 dB down to -14 dBm (mix bench with
``--at plo_dbm=-14``).

LO port
=======

The LO input is left unterminated, so the source sees the AC-coupled input inverters of the LO buffer. The lo_zin
bench drives the port at 0 dBm from the fixture's 100 ohm source and takes the pin voltage and current at
1.85 GHz over the 40 ns window (``signoff sim signoff/mixer.toml lo_zin``, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Per side (ohm)
     - Differential (ohm)
   * - tt
     - 3384 - j3313
     - 6768 - j6627
   * - ss_cold
     - 5049 - j4035
     - 10097 - j8070
   * - ff_hot
     - 3025 - j2956
     - 6049 - j5912

At tt each side is about 6.6 kohm in parallel with 13 fF, three times the plan's 1.1 - j1.3 kohm. The small-signal
impedance at the self-biased point is 4.57 - j0.80 kohm a side (an AC run outside the sign-off), so the 0 dBm
figure is a large-signal one. The port reflects nearly all of the LO power, and a board that needs a match must
terminate it outside the IP. From -12 to +6 dBm of available LO the gain moves by at most 0.011 dB at any of the
three corners, and tt and ff_hot hold within 0.04 dB down to -24 dBm (``make datasheet``, doc/gain_lo_power.png).
ss_cold holds within 0.03 dB down to -16 dBm, and at -20 dBm its LO chain stops (-35.8 dB of gain).

Behavioural model
=================

model/folded_mixer.va computes v_if = Kc tanh(v_lo / Vsw) clip(G1 v_rf - G3 v_rf^3, I2) + Vos and passes it
through two real poles. v_rf and v_lo are the differential pin voltages, and each half of the RF current is held
at or above -I2, because a side's quad current can fall to zero but not below. The pins carry the fitted input
admittances, the bias pin a resistance and the supply a constant current, so the model drops into the
transistor fixture in place of the top level.

The model bench (``benches/model/bench.py``, a command bench) fits every corner from its own block runs on the
extracted core. Its fixture (benches/model/blocks.spice) joins the five blocks with their p-well junction
estimates but without the top level's routes, so that its comparison also checks the top level.

- **IF path.** The LO runs at 0 dBm and the RF is idle, and seven 10 uA differential tones from 50 MHz to 1.5 GHz
  are injected into the quad drains. |Z| gives Z0, f1 and f2 by a linear fit of 1/|Z|^2. The same run gives the
  mean drain voltages, the output common mode, the supply current and the bias pin voltage.
- **Front end.** The quad drains and the follower gates are held at those mean drain voltages, and ammeters sit in
  the quad source lines. Six RF levels from -30 to -8 dBm give the 1.9 GHz quad current against the RF pin voltage.
  I2 is the mean quad current of a side, and G1 and G3 are the clipped cubic whose fundamental follows the sweep
  best in dB.
- **Switching.** At -30 dBm, tanh(v_lo(t - delay) / Vsw) times the quad current is fitted to the commutated current
  in the holding sources by least squares, which sets Vsw. The share of the RF current that reaches the IF is then
  read at 50 MHz, and Kc is that share over tanh's own, times Z0.
- **Offset.** Vos is the offset deck's figure without mismatch.

The bench then runs the mix deck on the whole transistor mixer and the model at -30 dBm, a two-tone on the model
(1.90 and 1.91 GHz at -30 and -25 dBm a tone, IM3 at 40 and 70 MHz over 200 ns) and the model through the
eight levels of the p1db bench.

.. list-table:: Model bench, extracted core (signoff run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor gain (dB)
     - 9.704
     - 11.504
     - 7.309
   * - Model gain (dB)
     - 9.700
     - 11.493
     - 7.310
   * - Model less transistors (dB)
     - -0.005
     - -0.012
     - 0.000
   * - Model IIP3 (dBm)
     - 1.49
     - 2.06
     - 1.17
   * - Model P1dB, transistor P1dB (dBm)
     - -9.86, -10.08
     - -10.52, -10.95
     - -8.92, -8.92
   * - G1 (mS), G3 (mA/V^3), I2 (mA)
     - 11.56, 62.9, 0.597
     - 12.77, 57.0, 0.602
     - 10.06, 61.0, 0.593
   * - Kc (ohm), Vsw (mV)
     - 444.8, 180.7
     - 509.5, 203.1
     - 380.2, 165.2
   * - f1, f2 (MHz)
     - 160.3, 1015
     - 129.1, 834
     - 204.0, 1268
   * - Vos (mV)
     - 0.043
     - 0.042
     - 0.040

The error stays within 0.02 dB at every corner, against the 0.5 dB we aimed at, and the model's P1dB is within
0.45 dB of the transistors'. The two-tone of the whole transistor mixer at tt (``make two-tone``) gives an IIP3 of
-0.37 dBm, 1.9 dB under the model's 1.49 dBm, and both clear the -4 dBm row. The model's cubic is fitted to
single-tone compression and has no memory. Where the two-tone difference comes from was not traced.

The first IF path fit took |Z| from an AC run at the LO's idle point, where all four switches conduct. The model
then read 1.27 dB under the transistors at tt, because the drain impedance with the LO switching is 0.9 dB higher
(404 against 365 ohm at 50 MHz). The fit now injects its tones with the LO running. The share of the RF current
that reaches the IF is also taken at 50 MHz, and not from the fit of the whole commutated waveform, which weighs
the sum products and read 0.5 dB low.

The model's tanh acts on the LO pin voltage, with no limiting buffer in front of it, so its gain falls with the LO
power (-0.56 dB at -6 dBm) where the transistor mixer's holds within 0.011 dB. It is valid at the nominal 0 dBm
of LO.

The drawn core
==============

``layout/core.py`` draws rf_gm (159.2 x 128.4 um) and lo_quad (57.0 x 56.6 um) with gdstk, and
``layout/plot.py`` draws ``doc/layout.png`` from the GDS.

- The RF pair is four interdigitated quarters in A B B A order, each in its own isolated p-well with a dummy
  finger at each end, in one deep n-well tied to vdd through its n-well ring. Each source strap also touches its
  p-well tap, so body and source are one net.
- RT is six res_high_po stripes, dummies at both ends, the legs of the two sides interleaved. The input and
  coupling capacitors are MIM pairs mirrored about the pair's axis.
- RE is one 24 um stripe on the pair's axis holding both halves, tapped between them in plain poly.
- The quad's four switches sit in one cross-coupled common-centroid row, with RC and the tuning capacitors
  mirrored about it.

Both cells are clean in Magic DRC and match in netgen LVS (``signoff run signoff/rf_gm.toml``,
``signoff run signoff/lo_quad.toml``), and every bench of signoff/mixer.toml simulates their capacitance-only
extraction. Each cell has one row of its own: rf_gm's transconductance into 130 ohm at 1.9 GHz (at least
9.4 mS) and lo_quad's 50 MHz output voltage over a 1.9 GHz input current (at least 251 ohm).

.. list-table::
   :header-rows: 1

   * - Cell row
     - tt
     - ss_cold
     - ff_hot
   * - rf_gm, gm (mS), schematic / extracted
     - 11.95 / 11.58
     - 12.71 / 12.30
     - 10.64 / 10.35
   * - lo_quad, transimpedance (ohm), schematic / extracted
     - 313 / 301
     - 339 / 327
     - 281 / 270

The top level keeps 10 fF for each route between blocks (20 fF on v_lob). Magic gives no junction for an
isolated p-well, so each RF pair source keeps the p-well to deep n-well junction as a fixed capacitor: the two
wells of a side hold 235 um2 and 87 um of edge, which the kit's diode gives as 84 fF at 1.3 V of reverse bias.
The follower p-wells keep the first cut's estimate (102 fF a side with wiring), as if_buffer is not drawn.

Resistance extraction
=====================

Magic's resistance extraction (``parasitics = "rc"``) gives rf_gm 8.97 mS at tt against 11.58 mS from the
capacitance-only view. To find which part of its network is real, ``make structures`` draws eight small test
cells, extracts each with ``signoff extract`` at ``parasitics = "rc"``, solves Magic's wiring resistors for the
resistance from each pin to the device terminal that it feeds, and prints that beside a hand count. Every figure
in this section comes from that command.

The hand counts use Magic's own values at tt: poly 48.2 ohm/sq, n diffusion 120, li 12.8 and metal 1 0.125 ohm/sq,
a poly contact 152 ohm, a diffusion contact 185 ohm and an mcon 9.3 ohm. A difference is then in the network, not
in the numbers. Each pin is labelled over its whole metal-1 pad or strap, and Magic takes the label's centre as
the pin.

Contacted heads
---------------

Generic-poly resistors of 2 um length, the heads drawn as in rf_gm. The hand count is the 0.56 um of poly
between the marker and the contacts, the contacts and mcons in parallel, and the metal-1 pad, which carries the
current of each half to the pin at its middle (a sixth of the pad's end-to-end resistance).

.. list-table:: One head, pin to device terminal, in ohm
   :header-rows: 1

   * - Head
     - Hand count
     - Magic
     - Verdict
   * - 24 um, two rows (140 contacts)
     - 2.75
     - 7.10
     - high, 2.6 times
   * - 24 um, one row (70 contacts)
     - 4.30
     - 4.45
     - right
   * - 4 um, one row (11 contacts)
     - 21.55
     - 22.73
     - right

The one-row heads agree within 5%; Magic runs the poly from the centre of the contact row, not its edge. The
two-row head reads 2.6 times the hand count, and more than the one-row head with half its contacts. Reading the
GDS into Magic and writing it back as a layout shows why: Magic merges the two rows of each head into one
contact region of 23.6 by 0.51 um, while it keeps the 70 cuts of a single row apart, and its resistance
extraction ties each contact region to the network at a single point, the region's centre. The current of the
whole head then converges on that point through the li and the poly. The silicon has 140 separate cuts, so the
hand count stands and Magic's two-row figure is an artifact. The RE and termination heads of rf_gm have two rows.

Tapped stripe
-------------

Two 24 by 2 um bodies in one stripe, joined by 0.5 um of plain poly with no pin, two rows at each end head.

.. list-table:: In ohm
   :header-rows: 1

   * - Item
     - Hand count
     - Magic
     - Verdict
   * - End head, pin to body
     - 2.75
     - 7.10
     - high, as the two-row head
   * - Tap, body to body
     - 1.00
     - 1.00
     - right

Magic gives the tap its own net with one resistor between the two body ends, the 0.5 um of 24 um poly exactly.
With the tap at the signal's virtual ground each half sees 0.5 ohm of it, as in the hand count. What Magic adds
to a tapped stripe sits at its end heads, not at the tap.

High-resistance poly
--------------------

One res_high_po_5p73 stripe of l = 1 um. The kit's model holds both heads and their contacts in its end
resistance, so the hand count for the wiring between pad and device is nil.

.. list-table:: Pin to device terminal, in ohm
   :header-rows: 1

   * - Head
     - Hand count
     - Magic
     - Verdict
   * - Lower
     - 0
     - 2.62
     - high, counted twice
   * - Upper
     - 0
     - 0.21
     - high, counted twice

Magic puts the lower device terminal 0.08 um inside the body and the upper one at the middle of the upper
contact slots, so the two heads of one stripe get different additions. Both are counted on top of the model's
end resistance. Together they are under 1% of a 480 ohm RT leg, and we leave them.

Gate fingers
------------

One nfet_01v8 finger of 6 by 0.18 um, R = 1607 ohm of poly end to end, its source and drain strapped in metal 1.
The feed of one end is 258 ohm: the contact, its mcon, the contact pad and the 0.27 um neck to the diffusion.
The channel loads the finger evenly along its width, so the effective gate resistance is R/3 from one end and
R/12 from both; the hand count adds the feed, halved for two ends.

.. list-table:: Gate pin to the device's gate terminal, in ohm
   :header-rows: 1

   * - Feed
     - Hand count
     - Magic
     - Feed and R/2 to the middle
     - Verdict
   * - One end
     - 793
     - 1061
     - 1061
     - high by R/6
   * - Both ends
     - 263
     - 531
     - 530
     - high by R/6, twice the hand count

In both cells Magic puts the device's gate terminal at one point, the middle of the finger (3.0 um up the
channel, on the gate's centre line), and runs the poly to it as a plain strip. One end then reads the feed and
R/2, and two ends read half of that: a second feed halves Magic's figure, where the channel sees a quarter. Its
figures agree with this point model within 1 ohm and are high by R/6 = 268 ohm for either feed. The fingers of
rf_gm are fed from the bottom bar only, so over 34 fingers a side Magic's gate holds about 8 ohm that the
channel does not see.

Source diffusion
----------------

The source region of the same finger: 17 diffusion contacts over 6 um, li, 16 mcons and a metal-1 strap, once
with the pin on the strap and once fed from one end through a 1.4 um metal-2 bus as in rf_gm.

.. list-table:: Source pin to the device's source terminal, in ohm
   :header-rows: 1

   * - Feed
     - Hand count
     - Magic
     - Verdict
   * - Pin on the strap
     - 13.00
     - 14.98
     - high by 2 ohm
   * - From the bus
     - 15.96
     - 17.85
     - high by 1.9 ohm

The contacts are 10.9 ohm of the 13.0. Magic keeps the 17 cuts apart, and its figure exceeds the hand count mostly
by the diffusion it counts from the centre line of the contact column to the gate edge, 0.15 um or 3.0 ohm, where
the hand count takes the 0.065 um from the contacts' edge (1.3 ohm). The strap, via and bus wiring agree. The
difference is 1.7 ohm for one region, and about 0.1 ohm a side in rf_gm, whose 18 source regions a side work in
parallel.

What is real
------------

The tap, the one-row heads, the metal wiring and the source regions come out of Magic as counted by hand, within
2 ohm. Magic is high in two places, both of them items of rf_gm: two-row contact heads, which it merges into one
region tied at one point, and gate fingers, whose gate terminal it puts at the middle of the finger. Its
resistance view of rf_gm is therefore pessimistic, and the sign-off keeps capacitance-only extraction with the
heads and gate counted by hand (see "Resistor heads").

Resistor heads
==============

The kit's res_generic_po model holds only the body under the resistor marker. Each head adds the poly between
marker and contacts (0.56 um) and its contacts (145 ohm each at tt, rcp1 in the kit's typical R and C file), and
a capacitance-only extraction shows neither. The first drawn rf_gm lost most of its degeneration to this (see
the design faults). The RE and termination heads are now counted by hand:

.. list-table::
   :header-rows: 1

   * - Per half (ohm)
     - RE, 24 um wide
     - termination, 12 um wide
   * - Body as drawn and simulated
     - 15.3
     - 38.5
   * - Heads, poly and two rows of contacts
     - 2.4 (one head)
     - 9.8 (two heads)
   * - Tap, half of 0.5 um of plain poly
     - 0.5
     - 
   * - Source contacts, straps and bus
     - 1.2
     - 0.3
   * - Total
     - 19.4
     - 48.6

The totals are the values that the first cut was designed and simulated with. A schematic run with these
additions as plain resistors (outside the sign-off, as netgen refuses ideal elements) gives 9.87 dB at tt and
7.18 dB at the worst crossing, against 10.39 and 7.57 dB for the schematic without them. The figures of the
sign-off are therefore about 0.4 to 0.5 dB high in gain against a circuit with its heads. The p1db bench was
not run with the heads; with less gain before the quad clips, P1dB should sit higher, not lower. With that taken off, the conversion gain row keeps 6.9 dB at ff_hot and the worst crossing 6.5 dB.

The if_buffer output resistors (res_generic_po, 4 by 2 um, 24 ohm) are not drawn yet. Drawn as they stand, each
head would add about 20 ohm, so they need the same treatment when if_buffer is laid out.

We checked the hand count against a finite-difference solve of the drawn poly (``python3 layout/heads.py``,
which reads build/gds/rf_gm.gds). The sheet is 48.2 ohm/sq, each contact is a 145 ohm resistor onto its head
metal (160.8 ohm for a gate contact with its mcon, strap and via), and every gate finger draws an equal share of
the current.

.. list-table:: Per side at tt, in ohm
   :header-rows: 1

   * - Item
     - Hand count
     - Solve
   * - RE half, with head, tap and wiring
     - 19.4
     - 19.6 to 19.9
   * - RE head (poly and 140 contacts)
     - 2.4
     - 2.5
   * - Termination, with heads and wiring
     - 48.6
     - 48.7
   * - Gate, 34 fingers
     - 27
     - 36.9 to 38.6

The solve agrees with the hand count for the heads and the termination, and the whole RE stripe reads 36.5 ohm
from head to head, of which the contacts are 2.6 ohm. The gate reads more than the hand count because its
0.5 um metal-2 bus adds 7 to 9 ohm to the far quarter of the fingers (the wiring rows and the metal-2 bus were
counted by hand, not solved). With the solved resistances added as plain resistors to the capacitance-only
extraction, ``signoff sim`` of the gm bench gives 10.66 mS at tt and 9.64 mS at ff_hot (9.80 mS with the
kit's ff_hot sheet and contact values), 0.72 and 0.47 dB under the sign-off figures. The conversion gain of the
sign-off is therefore about 0.7 dB high at tt and 0.5 dB high at ff_hot against the drawn resistances, more than
the 0.4 to 0.5 dB of the heads alone, and the conversion gain row keeps about 6.4 dB at ff_hot with 1.62 V.
Magic's own resistance extraction reads rf_gm lower still, for reasons given in "Resistance extraction" above,
and the sign-off keeps capacitance-only extraction.

Schematic against extracted
===========================

Each locked and project row at the three corners, from ``signoff run signoff/mixer.toml`` (extracted core) and
from ``signoff sim signoff/mixer.toml BENCH --corner C --schematic`` for each bench (schematic). Neither holds the
resistor heads.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - tt: schematic, extracted, difference
     - ss_cold
     - ff_hot
   * - Conversion gain (dB)
     - 10.39, 9.70, -0.69
     - 12.15, 11.50, -0.65
     - 7.95, 7.31, -0.64
   * - Gain at 1.62 V (ff_hot) and at 85 C (ss_cold) (dB)
     - 
     - 10.37, 9.58, -0.79
     - 7.57, 6.89, -0.68
   * - Input P1dB (dBm)
     - -10.38, -10.08, +0.30
     - -11.37, -10.95, +0.42
     - -9.18, -8.92, +0.26
   * - Sum-product rejection (dB)
     - 39.76, 40.07, +0.31
     - 42.94, 43.17, +0.23
     - 36.02, 36.40, +0.38
   * - Output offset, mean plus 3 sigma of 30 samples (mV)
     - 9.8, 12.6, +2.8
     - 
     - 
   * - Supply current (mA)
     - 10.89, 10.92, +0.03
     - 10.59, 10.62, +0.03
     - 11.39, 11.41, +0.02
   * - Quad load drop, larger load (V)
     - 0.324, 0.324, 0
     - 0.362, 0.362, 0
     - 0.284, 0.284, 0
   * - Drop at 85 C, ss_cold (V)
     - 
     - 0.381, 0.381, 0
     - 
   * - LO loop phase margin (deg)
     - 89.3, 89.3, 0
     - 86.0, 86.0, 0
     - 93.3, 93.3, 0
   * - Start-up settling (ns)
     - 188, 197, +9
     - 225, 234, +9
     - 151, 158, +7
   * - Quad terminal voltage (V)
     - 1.717, 1.736, +0.019
     - 1.604, 1.588, -0.016
     - 1.874, 1.896, +0.022
   * - Quad terminal voltage at -40 C (ff_hot), at 1.98 V (ss_cold) (V)
     - 
     - 1.932, 1.952, +0.020
     - 1.848, 1.872, +0.024
   * - Gain shift at -6 dBm LO (dB)
     - 0.006, 0.006, 0
     - 0.005, 0.004, -0.001
     - 0.001, 0.003, +0.002
   * - Quad sink fall (percent)
     - 2.26, 1.54, -0.72
     - 1.87, 1.87, 0
     - 3.24, 2.92, -0.32
   * - Follower sink fall (percent)
     - 0.49, 0.44, -0.05
     - 2.44, 3.32, +0.88
     - 0.46, 0.56, +0.10
   * - SSB noise figure, .noise estimate (dB, stretch)
     - 16.68, 17.00, +0.32
     - 16.09, 16.37, +0.28
     - 17.50, 17.83, +0.33

Extraction costs 0.64 to 0.79 dB of gain, nearly all of it in the capacitance that the drawn cells add at the RT
and quad source nodes, where it takes a share of the 1.9 GHz current. In rf_gm Magic assigns each diffusion's
whole area to one device, so the RF drains carry 69 um2 and 485 um of junction against 30 um2 and 214 um in the
schematic, and the wiring adds about 140 fF on each RT node. The offset grows from 9.8 to 12.6 mV. The specification
takes the offset on the schematic transistors, and the extracted figure is the stricter of the two.

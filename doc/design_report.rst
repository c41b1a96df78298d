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
     - 2RE = 30.6 ohm between the sources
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
     - 29.6
     - 26.7
     - 33.1
   * - gm_sw of a conducting switch, 1/gm_sw (ohm)
     - 128
     - 113
     - 138
   * - RT, RC (ohm)
     - 240, 543
     - 266, 600
     - 212, 479
   * - Perfect-switch estimate (dB)
     - 14.0
     - 16.1
     - 11.6
   * - Current split into the quad at 1.9 GHz, simulated (resistive)
     - 0.54 (0.65)
     - 0.54 (0.70)
     - 0.54 (0.61)
   * - Input coupling and termination (dB)
     - -0.7
     - -0.5
     - -1.0
   * - First IF pole at 50 MHz (dB)
     - -0.7
     - -0.9
     - -0.5
   * - Followers into 2 kohm (dB)
     - -1.1
     - -1.0
     - -1.3
   * - Conversion gain, transient (dB)
     - 10.6
     - 12.2
     - 8.4

RE is half the drawn 2RE, 15.3 ohm, whose heads the res_high_po model holds. The capacitive part of the split
costs 1.6 dB at tt, and summing the listed losses gives 9.9 dB against 10.6 dB from the transient, because during
the LO crossings both switches of a pair conduct and the quad's source impedance is lower than that of one
switch. Until this run the bench took RE as 20 ohm, the first cut's value, which read the split as 0.60.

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
     - 0.66, 0.58 (0.75)
     - 0.61, 0.51 (0.60)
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
ranges, with rf_input, rf_gm and lo_quad extracted capacitance-only, and mix once more on the schematic
(``signoff/crossings/run.sh build/crossings 4``, about 10 minutes on 8 cores). Its last run, on the redrawn rf_gm,
gave:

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
     - 7.10
     - 8.00
     - 0.281
     - 0.009
     - 1.549
     - 159
     - 92.1
   * - ss, high, 85 C, 1.62 V
     - 9.62
     - 10.55
     - 0.381
     - 0.008
     - 1.592
     - 240
     - 91.5
   * - tt, low, 85 C, 1.62 V
     - 7.58
     - 8.44
     - 0.282
     - 0.014
     - 1.581
     - 161
     - 88.0
   * - ff, low, -40 C, 1.98 V
     - 10.07
     - 10.79
     - 0.270
     - 0.005
     - 1.873
     - 154
     - 94.7
   * - ss, low, 85 C, 1.62 V
     - 7.79
     - 8.62
     - 0.283
     - 0.014
     - 1.599
     - 162
     - 90.0
   * - ss, low, -40 C, 1.98 V
     - 9.64
     - 10.37
     - 0.271
     - 0.008
     - 1.931
     - 158
     - 85.6
   * - ff, high, 85 C, 1.62 V
     - 8.77
     - 9.84
     - 0.377
     - 0.008
     - 1.542
     - 237
     - 93.5
   * - ff, high, -40 C, 1.98 V
     - 11.89
     - 12.72
     - 0.360
     - 0.004
     - 1.911
     - 231
     - 95.3

No crossing misses a locked row or a row of the project's own. The stretch gain row (9 dB, typical only) is
printed as missed at four crossings (three of them on the schematic too), where it does not apply. The LO gate
swing stays between 0.61 and 0.79 V peak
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
     - -10.91
     - -11.94
     - -9.97
   * - P1dB, schematic (dBm)
     - -11.55
     - -12.53
     - -10.46
   * - Least quad Vds at the last level under 1 dB, extracted (V)
     - 0.48
     - 0.35
     - 0.73
   * - Quad sink fall, extracted (percent)
     - 1.73
     - 1.57
     - 2.57
   * - Follower sink fall, extracted (percent)
     - 0.50
     - 2.62
     - 0.48
   * - Quad sink fall at -11 dBm, extracted (percent)
     - 1.73
     - 2.13
     - 2.57

The figures are from the signoff run and, for the schematic, from ``signoff sim ... --schematic``. The last level
under 1 dB is -11 dBm at tt and ff_hot, so both readings agree there, and -13 dBm at ss_cold. P1dB sits about
0.8 dB lower than on the first drawn core (-10.08, -10.95 and -8.92 dBm) with the gain nearly unchanged. The
termination is now simulated at its 50 ohm, where the generic-poly termination was simulated at its 38.5 ohm body,
so the same available power now puts more voltage on the pins (about 1 dB by hand, from the input impedance
against the 100 ohm source). Referred to the pin voltage, compression is nearly unchanged, as the gain is.

Noise
=====

The noise bench gives 15.99, 15.40 and 16.87 dB at tt, ss_cold and ff_hot on the extracted core with rf_input
drawn and rf_gm redrawn (signoff run), against the 16 dB stretch row, so the row is met at tt and ss_cold and
missed at ff_hot. The first drawn core gave 17.00, 16.37 and 17.83 dB. We put the 1 dB down to the
termination's full 50 ohm, which matches the source better, and the redrawn pair. The two were not run apart. The
split below was made on that first drawn core and was not rerun. We split the first drawn core's figure by device
with the kit's per-device output of ``.noise`` on the bench's own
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

On the first drawn core, the source, the two drawn cells and the termination alone gave 15.55, 14.80 and 16.38 dB.
The schematic blocks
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

.. list-table:: Attempts, first drawn core, extracted
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - First drawn core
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
     - 9.756
     - 11.453
     - 7.521
   * - Model gain (dB)
     - 9.748
     - 11.439
     - 7.522
   * - Model less transistors (dB)
     - -0.008
     - -0.014
     - 0.001
   * - Model IIP3 (dBm)
     - 1.80
     - 2.17
     - 1.09
   * - Model P1dB, transistor P1dB (dBm)
     - -10.55, -10.91
     - -11.31, -11.94
     - -9.75, -9.97
   * - G1 (mS), G3 (mA/V^3), I2 (mA)
     - 11.61, 46.6, 0.597
     - 12.66, 42.3, 0.602
     - 10.30, 52.5, 0.593
   * - Kc (ohm), Vsw (mV)
     - 444.4, 171.9
     - 509.9, 197.7
     - 379.5, 153.7
   * - f1, f2 (MHz)
     - 160.8, 1015
     - 129.5, 834
     - 204.5, 1268
   * - Vos (mV)
     - 0.015
     - 0.013
     - 0.014

The error stays within 0.02 dB at every corner, against the 0.5 dB we aimed at, and the model's P1dB is within
0.65 dB of the transistors'. The two-tone of the whole transistor mixer at tt (``make datasheet``, two_tone run)
gives an IIP3 of -1.34 dBm, 3.1 dB under the model's 1.80 dBm, and both clear the -4 dBm row. The first drawn core
gave -0.37 against 1.49 dBm. The defaults in ``model/folded_mixer.va`` are the tt fit above. The model's cubic is fitted to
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

Three leaves are drawn with gdstk, one short script a cell on a shared module of drawing primitives
(``layout/primitives.py``: MOS rows with their contacts and gate bars, tap rings, resistor stripes, MIM plates,
metal stacks). ``layout/rf_input.py`` draws rf_input (159.2 x 51.2 um), ``layout/rf_gm.py`` rf_gm
(102.1 x 122.0 um) and ``layout/lo_quad.py`` lo_quad (57.0 x 56.6 um). ``layout/plot.py`` draws
``doc/layout.png`` from the GDS.

- rf_input holds the two 6 pF coupling pairs and the termination, mirrored about the cell's axis. The
  termination is three res_high_po stripes a side between dummy stripes, the v_rfcm ends joined on the axis.
- The RF pair is four quarters in A B B A order, 20 fingers of 5.1 um each, every quarter in its own isolated
  p-well with a dummy finger at each end, in one deep n-well tied to vdd through its n-well ring. Each source strap
  crosses its p-well tap, so body and source are one net.
- Every finger is fed from both ends: a poly bar below and above each row, contacted between the fingers onto
  metal-2 rails that meet at the row's ends and over every source strap. A metal 3 and 4 line over the rails
  carries each gate to a lower corner of the cell, where rf_input meets it.
- The sources leave the row downwards onto metal 2 and 3 plates, the drains upwards. Each source region has three
  contact columns, since a source contact adds to RE.
- 2RE is twelve res_high_po stripes in two blocks of six, each block lying across an A to B boundary, so that the
  signal current runs from one quarter's source plate into a head and out of the other head into the next
  quarter's plate. The kit's model of res_high_po holds the heads.
- Over each quarter stand its RT leg (dummies beside the outer legs) and its 2 pF CC plate, on one metal 3 sheet
  that runs down to the quarter's drain plate. Metal 4 joins the two A sheets, the two B sheets meet on the axis.
- The quad's four switches sit in one cross-coupled common-centroid row, with RC and the tuning capacitors
  mirrored about it.

Each cell is clean in Magic and KLayout DRC, matches in netgen LVS, and has one row of its own
(``signoff run signoff/rf_input.toml``, ``signoff run signoff/rf_gm.toml``, ``signoff run signoff/lo_quad.toml``):
rf_input's differential input return loss at 1.9 GHz into a 296 fF stand-in for rf_gm's gates (at least 10 dB),
rf_gm's transconductance into 130 ohm quad source loads over the RF pin voltage at 1.9 GHz (at least 9.4 mS) and
lo_quad's 50 MHz output voltage over a 1.9 GHz input current (at least 251 ohm). Every bench of
signoff/mixer.toml simulates the three cells from their capacitance-only extraction. The resistance view is run
with ``signoff sim`` on copies of the configurations with ``parasitics = "rc"``, outside CI.

.. list-table::
   :header-rows: 1

   * - Cell row
     - tt
     - ss_cold
     - ff_hot
   * - rf_input, return loss (dB), schematic / extracted / with resistance
     - 13.01 / 12.47 / 12.42
     - 13.18 / 12.59 / 12.43
     - 12.19 / 11.77 / 11.87
   * - rf_gm, gm (mS), schematic / extracted / with resistance
     - 12.29 / 11.63 / 11.27
     - 12.85 / 12.20 / 11.81
     - 11.21 / 10.59 / 10.28
   * - lo_quad, transimpedance (ohm), schematic / extracted / with resistance
     - 313 / 301 / 311
     - 339 / 327 / 336
     - 281 / 270 / 279

The top level keeps 10 fF for each route between blocks (20 fF on v_lob). Magic gives no junction for an
isolated p-well, so each RF pair source keeps the p-well to deep n-well junction as a fixed capacitor: the two
wells of a side hold 413 um2 and 127 um of edge, 146 fF at 1.3 V of reverse bias at the area and edge figures
that gave the first drawn pair its 84 fF. The follower p-wells keep the first cut's estimate (102 fF a side with
wiring), as if_buffer is not drawn.

Resistance extraction
=====================

Magic's resistance extraction (``parasitics = "rc"``) gave the first drawn rf_gm 8.97 mS at tt against 11.58 mS
from the capacitance-only view. To find which part of its network is real, ``make structures`` draws eight small test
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
hand count stands and Magic's two-row figure is an artifact. The RE and termination heads of the first drawn
rf_gm had two rows.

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
the first drawn rf_gm were fed from the bottom bar only, so over 34 fingers a side Magic's gate held about 8 ohm
that the channel does not see.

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
region tied at one point, and gate fingers, whose gate terminal it puts at the middle of the finger. Both
make its resistance view of rf_gm pessimistic (see "Resistance of the drawn rf_gm"). The sign-off keeps
capacitance-only extraction, now that the drawn cells hold no generic-poly head in the signal path.

Resistance of the drawn rf_gm
=============================

The first drawn rf_gm signed off on a capacitance-only view that left out 2.2 dB of gain. The same layout
extracted with resistance (``signoff sim`` of the mix bench on a copy of signoff/mixer.toml with
``parasitics = "rc"``) gave 7.64 dB at tt, 5.42 dB at ff_hot and 5.01 dB at ff_hot with 1.62 V, against 9.70,
7.31 and 6.89 dB, and rf_gm's own gm bench fell from 11.58 to 8.97 mS at tt. Shorting Magic's wiring resistors
net by net in a copy of that run's cells netlist (ngspice on the copied deck, tt) gave back:

.. list-table:: First drawn rf_gm, gm bench at tt with resistance (mS)
   :header-rows: 1

   * - Resistors shorted
     - gm
     - Gain back (dB)
   * - none
     - 8.99
     - 
   * - source nets (RE stripe, tap, source buses)
     - 10.68
     - 1.49
   * - gate nets (with the termination and the coupling capacitors' feed)
     - 9.77
     - 0.73
   * - drain nets
     - 9.19
     - 0.20
   * - all
     - 11.69
     - 2.30

Net by net, with "Resistance extraction" for what Magic does with each structure:

- Source. Magic put 7.4 ohm (src_p) and 8.2 ohm (src_n) between the source bus and the RE resistor's terminal,
  a 4.7 ohm lump from the pin to the pad network and 2.7 ohm from there to the body, where the sheet solve gave
  2.5 ohm. Most of it is the two-row head, which Magic merges into one contact region tied at one point
  (2.6 times the hand count in ``make structures``). The tap itself was right (1.0 ohm), and the fingers reached
  the bus through 1.2 to 1.8 ohm, which is real: diffusion contacts and 12 um of 0.26 um metal-1 strap a region.
- Gate. The g nets held the termination and the feed from the coupling capacitors. An ohm in series between the
  capacitors and the termination divides the pin voltage against 50 ohm, 0.17 dB an ohm, so that route, and not the
  fingers, was most of the 0.73 dB. The fingers, fed from one bar, read R/2 to their middle in Magic (about 29 ohm
  a side over 34 fingers).
- Drain. 0.5 um metal-2 drain buses across 78 um and a 1 um metal-3 riser to CC.

The redraw moves the input network into rf_input and changes rf_gm everywhere the signal current flows. rf_input
draws its termination as res_high_po stripes, whose kit model holds their heads, so its heads are in the
simulated netlist. Its own row gives 12.47 dB of return loss at tt capacitance-only and 12.42 dB with
resistance. In rf_gm the RF pair's sources leave each row onto plates next to it, 2RE is res_high_po stripes
across the A to B boundaries, and every gate finger is fed from both ends. Each step was run with rf_gm's gm
bench at tt in both views, each against its own capacitance-only run (the p-well estimate and the termination
moved between the early steps, so only the difference is compared):

.. list-table:: Redraw attempts, gm bench at tt (mS)
   :header-rows: 1

   * - Attempt
     - C
     - RC
     - RC - C (dB)
   * - 68 fingers of 3 um fed from both ends, four 2RE stripes, 0.5 um gate lines
     - 10.29
     - 9.93
     - -0.31
   * - 52 fingers of 3.92 um
     - 11.18
     - 10.73
     - -0.36
   * - 40 fingers of 5.1 um, eight stripes, 1.2 um gate lines in metal 3 and 4, two source contact columns
     - 11.49
     - 11.06
     - -0.33
   * - the same, gate rails joined over every source strap
     - 11.45
     - 11.02
     - -0.33
   * - one source contact column
     - 11.45
     - 11.00
     - -0.35
   * - twelve stripes
     - 11.68
     - 11.27
     - -0.31
   * - three source contact columns (drawn)
     - 11.63
     - 11.27
     - -0.27
   * - four columns
     - 11.57
     - 11.20
     - -0.28
   * - four columns in two groups at the gate edges
     - 11.54
     - 11.22
     - -0.25

The 3 um fingers fall in the model's next width bin and lost 0.8 dB of gm in both views (see the design faults),
and the column groups at the gate edges gained 0.02 dB of difference at the cost of 0.07 dB in both views, so
neither was kept. Shorting groups of Magic's resistors in the drawn cell's network at tt shows where its
0.26 dB sits (gm 11.29 mS with all resistors, ngspice on the copied deck):

.. list-table:: Drawn rf_gm, gm bench at tt with resistance
   :header-rows: 1

   * - Resistors shorted
     - gm (mS)
     - Gain back (dB)
   * - those at the RF pair's source terminals (diffusion and contacts, finger by finger)
     - 11.50
     - 0.16
   * - those at the fingers' gate terminals
     - 11.42
     - 0.10
   * - those at the 2RE terminals
     - 11.36
     - 0.06
   * - the other source wiring
     - 11.33
     - 0.03
   * - the other gate wiring
     - 11.33
     - 0.03
   * - drains and outputs
     - 11.29
     - 0.01

Two of these are Magic's own. A finger fed from both ends reads half its one-end figure in Magic, where the
channel sees a quarter ("Gate fingers"), and a res_high_po head is counted on top of the kit model's end
resistance ("High-resistance poly"). With the 2RE terminal resistors shorted and the fingers' gate resistors
halved in the same copy, gm is 11.40 mS, 0.18 dB under the capacitance-only 11.63 mS. That is the figure we hold
rf_gm to. Magic's own view of it costs 0.27 dB on its gm bench at tt, 0.28 at ss_cold and 0.26 at ff_hot, over
the 0.2 dB that each drawn cell is held to, and it is listed as open.

``make rc`` runs the mix bench at tt, ff_hot and ff_hot with 1.62 V on the mixer with every drawn cell extracted
both ways and prints them side by side:

.. list-table:: ``make rc``, conversion gain (dB)
   :header-rows: 1

   * - Case
     - Capacitance only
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

The whole mixer stays within 0.2 dB and keeps 6.98 dB at its worst case, but partly because lo_quad gains with
resistance. Each cell with resistance alone (the other two capacitance-only, mix bench at tt) gives rf_input
+0.012 dB, rf_gm -0.296 dB and lo_quad +0.149 dB. lo_quad's RC loads are single res_high_po stripes, and its
view adds their heads a second time and the wiring of each load to RC, which raises the gain. That share was
not traced further.

The if_buffer output resistors (res_generic_po, 4 by 2 um, 24 ohm) are not drawn yet. Drawn as they stand, each
head would add about 20 ohm, so they need the same treatment when if_buffer is laid out.

Schematic against extracted
===========================

Each locked and project row at the three corners, from ``signoff run signoff/mixer.toml`` (extracted core) and
from ``signoff sim signoff/mixer.toml mix p1db offset startup lo_loop lo_margin noise --schematic`` (schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - tt: schematic, extracted, difference
     - ss_cold
     - ff_hot
   * - Conversion gain (dB)
     - 10.63, 9.76, -0.87
     - 12.25, 11.45, -0.80
     - 8.40, 7.52, -0.88
   * - Gain at 1.62 V (ff_hot) and at 85 C (ss_cold) (dB)
     -
     - 10.55, 9.63, -0.92
     - 8.00, 7.10, -0.90
   * - Input P1dB (dBm)
     - -11.55, -10.91, +0.64
     - -12.53, -11.94, +0.59
     - -10.46, -9.97, +0.49
   * - Sum-product rejection (dB)
     - 39.76, 40.05, +0.29
     - 42.93, 43.17, +0.24
     - 36.01, 36.37, +0.36
   * - Output offset, mean plus 3 sigma of 30 samples (mV)
     - 11.3, 12.7, +1.4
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
     - 189, 198, +9
     - 226, 236, +10
     - 151, 159, +8
   * - Quad terminal voltage (V)
     - 1.718, 1.736, +0.018
     - 1.604, 1.588, -0.016
     - 1.874, 1.896, +0.022
   * - Quad terminal voltage at -40 C (ff_hot), at 1.98 V (ss_cold) (V)
     -
     - 1.933, 1.952, +0.019
     - 1.848, 1.873, +0.025
   * - Gain shift at -6 dBm LO (dB)
     - 0.006, 0.008, +0.002
     - 0.005, 0.007, +0.002
     - 0.001, 0.003, +0.002
   * - Quad sink fall (percent)
     - 1.98, 1.73, -0.25
     - 2.12, 1.57, -0.55
     - 3.64, 2.57, -1.07
   * - Follower sink fall (percent)
     - 0.43, 0.50, +0.07
     - 3.23, 2.62, -0.61
     - 0.54, 0.48, -0.06
   * - SSB noise figure, .noise estimate (dB, stretch)
     - 15.57, 15.99, +0.42
     - 15.02, 15.40, +0.38
     - 16.42, 16.87, +0.45

Extraction costs 0.80 to 0.92 dB of gain, nearly all of it in the capacitance that the drawn cells add at the RT
and quad source nodes, where it takes a share of the 1.9 GHz current. The redrawn rf_gm costs more than the first
drawing did (0.65 to 0.79 dB). Its drains carry 327 and 309 fF of extracted capacitance (d_p, d_n), of which
about 177 fF is Magic's metal 4 to metal 3 capacitance beside each pair of MIM plates, in parallel with CC. How
the rest splits between the drain sheets, the metal 4 line over the B sheets and the junctions was not traced. The
offset grows from 11.3 to 12.7 mV. The specification takes the offset on the schematic transistors, and the
extracted figure is the stricter of the two. On the schematic P1dB sits at -11.55 dBm at tt, under the project's
-11 dBm margin row, which is judged on the extracted core as the locked row is.

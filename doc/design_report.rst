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
     - 1.52, 0.81 (1.25)
     - 1.56, 0.84 (1.28)
     - 1.50, 0.79 (1.27)
   * - Quad source, highest and lowest over the LO cycle
     - 0.62, 0.51 (0.75)
     - 0.61, 0.47 (0.60)
     - 0.64, 0.54 (0.85)
   * - Quad drain
     - 1.47 (1.48)
     - 1.25 (1.26)
     - 1.70 (1.70)
   * - IF output
     - 0.77 (0.88)
     - 0.47 (0.46)
     - 1.07 (1.25)
   * - Supply current (mA)
     - 11.4
     - 11.1
     - 11.9

The gate-side levels sit above the plan, because the kit's nfet_01v8 needs about 0.8 V of Vgs where the plan took
0.5 V. The v_lob replica now drops 0.35 V over a switch's Vgs, so the quad source stays at 0.50 V or more in the
LO crossings at ss_cold with the 48/0.15 switches (0.41 V in the first cut). The 96/0.5 switches need more Vgs
from the same replica, so the source dips to 0.47 V there, and the gate high reaches 1.56 V, above the plan's
1.4 V. The quad keeps 0.64 V of Vds at ss_cold, and its largest terminal voltage is held by the
quad_terminal_voltage rows.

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
     - 7.21
     - 8.13
     - 0.278
     - 0.005
     - 1.585
     - 159
     - 92.1
   * - ss, high, 85 C, 1.62 V
     - 9.04
     - 10.02
     - 0.383
     - 0.004
     - 1.597
     - 240
     - 86.8
   * - tt, low, 85 C, 1.62 V
     - 7.24
     - 8.16
     - 0.281
     - 0.008
     - 1.602
     - 161
     - 88.0
   * - ff, low, -40 C, 1.98 V
     - 10.08
     - 10.81
     - 0.267
     - 0.004
     - 1.912
     - 154
     - 94.7
   * - ss, low, 85 C, 1.62 V
     - 7.10
     - 8.00
     - 0.283
     - 0.010
     - 1.608
     - 162
     - 84.6
   * - ss, low, -40 C, 1.98 V
     - 9.65
     - 10.36
     - 0.270
     - 0.005
     - 1.945
     - 158
     - 85.6
   * - ff, high, 85 C, 1.62 V
     - 9.26
     - 10.27
     - 0.377
     - 0.003
     - 1.575
     - 237
     - 93.5
   * - ff, high, -40 C, 1.98 V
     - 12.20
     - 13.00
     - 0.358
     - 0.002
     - 1.942
     - 231
     - 95.4

The table is the run on the 96/0.5 quad. The lowest gain is now 7.10 dB at ss, low R and C, 85 C and 1.62 V,
0.7 dB under the 48/0.15 quad's figure there, where ff, low R and C, 85 C and 1.62 V (the row of the project's
own) gained 0.1 dB. One row of the project's own is missed at a crossing: the quad terminal voltage at start-up,
judged with vdd = 1.98 V at ss, low R and C and 85 C, reads 1.962 V against 1.96 V, 2 mV over. It is listed in
signoff/pending. The stretch gain row (9 dB, typical only) is printed as missed at three crossings, where it does
not apply. The LO gate swing stays between 0.54 and 0.84 V peak to peak, the 20 to 80 percent edges under 74 ps
and the duty error under 1.2 percent (lo_drive). lo_drive's own quad_vmax_v reads up to 2.03 V at the 1.98 V
crossings, because its stand-alone quad has no current and its drains sit at vdd against the bulk.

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

The noise bench gives 16.69, 15.91 and 17.79 dB at tt, ss_cold and ff_hot on the extracted core (signoff run),
against the 16 dB stretch row, so the row is met at ss_cold only. With the 48/0.15 quad switches that stood before
the IIP2 budget it gave 15.99, 15.40 and 16.87 dB, and the schematic moves by the same 0.5 to 0.7 dB (15.57 to
16.10 dB at tt). The longer switches take a smaller share of the RF current against RT (lo_quad's transimpedance
fell by 5 percent), and the bench's own gain estimate falls with it (10.64 against 11.26 dB at tt on the
schematic). We kept the switches, because they hold the
IIP2 rows, which gate, and the noise row is a stretch row. The first drawn core gave 17.00, 16.37 and
17.83 dB. We put the 1 dB down to the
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

Second-order intercept
======================

Two blockers 50 MHz apart, at 1.975 and 2.025 GHz and -25 dBm available each, put their second-order product on
the 50 MHz IF. The iip2 bench (benches/iip2.sp) runs the wanted tone alone at -30 dBm and then the two blockers
alone, in one deck. Every tone and product lies on the 25 MHz grid, so a 40 ns window holds whole periods of all
of them. The first run gives the gain at 50 MHz, and the product of the second is referred to the RF pins through
it:

   IIP2 = P_blocker + 20 log10(v_blocker / v_im2,in)

where v_blocker is one blocker's differential amplitude at the pins and v_im2,in the product at the IF over the
gain. The bench prints the intercept, the input-referred product in ppm of the blocker amplitude (iip2.im2_ppm),
and the product's amplitude and phase at the IF. +45 dBm is 316.2 ppm and +50 dBm is 177.8 ppm.

The blockers' switch-on leaves a slow tail at the IF, so their window runs from 80 to 120 ns. On the first
signed-off mixer a window from 40 ns read 7.5 uV at 50 MHz in the matched circuit (+54.6 dBm), where one from 80 ns
read 0.12 uV (+90.6 dBm). The tolerances
(reltol 1e-3, vntol 1 uV, abstol 1 pA) and the 5 ps step are set for a product near 10 uV at the IF. The bench's
floor is the phasor difference of the matched circuit between these tolerances and tolerances 100 times tighter
(the deck's tol_scale at 0.01), which ``make iip2-budget`` runs beside its table.

.. list-table:: Matched circuit at tt, extracted core (make iip2-budget)
   :header-rows: 1

   * - Tolerances
     - Product at the IF
     - IIP2 (dBm)
   * - default
     - 0.470 uV at 86.4 deg
     - +79.69
   * - 100 times tighter
     - 0.688 uV at 82.6 deg
     - +76.4

The floor, 0.22 uV, lies 41 dB under the 25 uV at the IF that +45 dBm gives (316 ppm of the 26.1 mV
blocker amplitude at the pins, times the 9.80 dB gain). The matched schematic gives +79.68 dBm. The matched
product, 5.8 ppm, comes from the circuit's own small asymmetries and the simulator together, and lies 35 dB under
the row's value. The iip2_matched row (at least +70 dBm) keeps it there.

Under mismatch the product is a sum of small Gaussian phasors, one for each device, so its amplitude is
Rayleigh-distributed and a single sample decides little. The im2_mismatch row therefore holds the mean plus three
standard deviations of iip2.im2_ppm over 16 samples at tt to 316.2 ppm (+45 dBm), a stretch row holds it to
177.8 ppm (+50 dBm), and the worst sample's intercept is printed beside them. Each newly drawn leaf renumbers the
devices and so redraws every fixed-seed sample, which is a further reason to hold a statistic.

.. list-table:: IIP2 under mismatch at tt, extracted core
   :header-rows: 1

   * - Run
     - Mean plus 3 sigma (ppm)
     - IIP2 at that figure (dBm)
     - Median, worst sample (dBm)
   * - signoff run, 16 samples
     - 201.7
     - +48.9
     - +61.27, +49.26
   * - ``make iip2``, 64 samples
     - 214.0
     - +48.4
     - +59.69, +47.68
   * - 48/0.15 quad before this step, 16 samples
     - 948.3
     - +35.5
     - +45.6, +37.71

No sample of the 64 falls under +45 dBm and three fall under +50 dBm (doc/iip2_histogram.png, drawn by
``doc/iip2_histogram.py`` from the run). The 3-sigma figures of the 16- and 64-sample runs agree within
6 percent, and the stretch row at +50 dBm is missed by both.

.. image:: iip2_histogram.png

IIP2 budget
===========

Each share below is the complex difference of the 50 MHz phasor from the matched run's, for one device moved by
3 sigma each way in a copy of the iip2 deck, scaled to one sigma. The sigma is the kit's own mismatch figure for
that device's size (sigma of Vt over the square root of the gate area for a transistor, the head and body terms for
a poly resistor, the area term for a MIM capacitor), checked against 400 copies of the device in a mismatch run.
The kit draws no beta mismatch for these transistors. The devices of a group and the groups are added in power,
and a group under the simulator's floor plus 20 dB is reported as under the floor. Devices that feed both sides
alike, as the bias references, have no share. ``make iip2-budget`` runs the table on the extracted core and then
on the schematic, each beside a 16-sample mismatch run of the same view (benches/iip2_budget/run.py).

The first tables come from the same run on the mixer as it stood before this step: 48/0.15 quad switches and one
res_high_po stripe (5.73 by 8.3 um) for each RC load.

.. list-table:: IIP2 budget at tt with the 48/0.15 quad, extracted core, one sigma
   :header-rows: 1

   * - Group
     - Devices
     - Share (uV at the IF)
     - Share (ppm at the pins)
     - Phase (deg)
   * - RC pair
     - 2/2
     - 4.463
     - 55.48
     - 13
   * - quad switches
     - 4/4
     - 23.553
     - 292.80
     - -26
   * - IF tuning capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - LO duty through the buffer
     - 0/34
     - under the floor
     - under the floor
     -
   * - RF pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - RT and RE
     - 0/3
     - under the floor
     - under the floor
     -
   * - coupling capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - followers
     - 0/8
     - under the floor
     - under the floor
     -
   * - bias sinks
     - 0/12
     - under the floor
     - under the floor
     -
   * - rf_input
     - 0/4
     - under the floor
     - under the floor
     -
   * - Sum in power
     -
     - 23.972
     - 298.01
     -
   * - 16 mismatch samples, rms about the matched phasor
     -
     - 29.680
     - 368.97
     -
   * - 16 mismatch samples, mean and sigma
     -
     - 24.599 +- 17.002
     - 308.5 +- 213.3
     -
   * - Floor (matched run, tol_scale 1 against 0.01)
     -
     - 0.1075
     - 1.336
     -

.. list-table:: IIP2 budget at tt with the 48/0.15 quad, schematic, one sigma
   :header-rows: 1

   * - Group
     - Devices
     - Share (uV at the IF)
     - Share (ppm at the pins)
     - Phase (deg)
   * - RC pair
     - 2/2
     - 5.397
     - 60.39
     - 17
   * - quad switches
     - 4/4
     - 22.352
     - 250.10
     - -25
   * - IF tuning capacitors
     - 2/2
     - 0.077
     - 0.87
     - -52
   * - LO duty through the buffer
     - 0/34
     - under the floor
     - under the floor
     -
   * - RF pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - RT and RE
     - 0/3
     - under the floor
     - under the floor
     -
   * - coupling capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - followers
     - 8/8
     - 0.540
     - 6.04
     - -59
   * - bias sinks
     - 4/12
     - 0.207
     - 2.32
     - -1
   * - rf_input
     - 0/4
     - under the floor
     - under the floor
     -
   * - Sum in power
     -
     - 23.002
     - 257.37
     -
   * - 16 mismatch samples, rms about the matched phasor
     -
     - 24.980
     - 279.50
     -
   * - 16 mismatch samples, mean and sigma
     -
     - 21.317 +- 13.469
     - 239.2 +- 151.3
     -
   * - Floor (matched run, tol_scale 1 against 0.01)
     -
     - 0.0020
     - 0.022
     -

The quad switches carry 94 to 98 percent of the power on both views, and the RC pair the rest. The drawing does
not set the spread, since the schematic gives the same split and nearly the same sum. Every other group is under
the floor extracted and under 6 ppm on the schematic, for these reasons:

- A low-frequency current that enters the quad differentially is chopped up to the LO frequency and never
  reaches the IF. This covers the RF pair, RT, RE, the folding capacitors and rf_input.
- lo_p drives M3 in one pair and M6 in the other, so a duty error of the LO buffer moves the two pairs' splits
  in opposite directions and cancels at the output. Each buffer device stays under 0.2 uV.
- A Vt step in one switch unbalances only its own pair, and nothing cancels it.

Study runs on copies of the budget's extracted deck at tt, outside the sign-off and with scripts that are not
part of the project, showed how the switches make the product (the blockers alone, one switch moved by 5.68 mV,
3 sigma of the 48/0.15 device):

- A 28 percent larger LO swing at the quad gates (Cs from 0.2 to 0.1 pF) moved the product by under 1 percent, and
  so did 0.1 V more or less on the quad gate bias. The product does not come from the shift of the LO crossings.
- With the switch moved, the quad source node carries an LO-frequency square wave of the Vt step (1.9 mV at
  1.85 GHz), and sidebands at the LO plus and minus 50 MHz appear beside it (10 uV each), which the quad commutates
  onto the IF. We read this as the on switch's 1/gm, which bends with the blockers' current, modulating that square
  wave. The product scales with the Vt step, and it falls as the switch moves toward strong inversion.

The switch size was swept on the same netlist. The share column is the product for 3 sigma of each size's own
Vt, referred to the pins through that size's gain, against today's.

.. list-table:: Quad switch size against its IM2 share, copies of the extracted netlist at tt
   :header-rows: 1

   * - Switch (8 fingers)
     - Gain (dB)
     - Product for 5.68 mV (uV)
     - Share at the pins (dB)
   * - 48/0.15 (drawn before)
     - 9.756
     - 35.2
     - 0
   * - 48/0.3
     - 9.783
     - 30.1
     - -4.4
   * - 96/0.3
     - 10.647
     - 43.8
     - -5.0
   * - 96/0.4
     - 10.106
     - 36.0
     - -7.4
   * - 144/0.45
     - 9.943
     - 40.4
     - -8.5
   * - 96/0.5, divider resized
     - 9.800
     - 26.2
     - -10.9
   * - 48/0.5
     - 8.490
     - 16.8
     - -10.4

96/0.5 keeps the gain and cuts the quad's share by 10.9 dB. Its gates, about 0.43 pF a net, would halve the LO swing
behind the old divider, so lo_buffer's Cc grew from 0.18 to 0.3 pF and Cs fell from 0.2 to 0.1 pF, which keeps
0.69 V peak to peak at the gates (lo_drive at tt). A larger swing raised the matched product (14.9 ppm at
0.81 V peak to peak), so the divider was not taken further. The gate edges (20 to 80 percent) are 50, 80 and
39 ps at tt, ss_cold and ff_hot (lo_drive), against under 47 ps before, and the gain moves by at most 0.005 dB at
-6 dBm of LO.

With the switches reduced, four mismatch samples rerun with RC held at its nominal value showed the RC pair
at about half the remainder. Its head term dominates: the kit gives the res_high_po head 6.3 percent over the
square root of its width, about 4 percent of the head's 59 ohm, against 0.4 percent for the 485 ohm body. Each
load is now four stripes of 37.05 um in parallel, drawn in one interdigitated row (p n n p p n n p between two
dummies), which averages four heads and spreads the body over four times the area. A first version of the three
changes (Cc at 0.36 pF, stripes of 36.2 um) took the schematic's 16-sample figure from 693.2 to 172.7 ppm at
3 sigma before the cell was redrawn.

The tables after the redraw:

.. list-table:: IIP2 budget at tt, 96/0.5 quad and four-stripe RC, extracted core, one sigma (make iip2-budget)
   :header-rows: 1

   * - Group
     - Devices
     - Share (uV at the IF)
     - Share (ppm at the pins)
     - Phase (deg)
   * - RC pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - quad switches
     - 4/4
     - 5.181
     - 64.19
     - -33
   * - IF tuning capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - LO duty through the buffer
     - 0/34
     - under the floor
     - under the floor
     -
   * - RF pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - RT and RE
     - 0/3
     - under the floor
     - under the floor
     -
   * - coupling capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - followers
     - 0/8
     - under the floor
     - under the floor
     -
   * - bias sinks
     - 0/12
     - under the floor
     - under the floor
     -
   * - rf_input
     - 0/4
     - under the floor
     - under the floor
     -
   * - Sum in power
     -
     - 5.181
     - 64.19
     -
   * - 16 mismatch samples, rms about the matched phasor
     -
     - 5.937
     - 73.56
     -
   * - 16 mismatch samples, mean and sigma
     -
     - 4.819 +- 3.787
     - 60.2 +- 47.2
     -
   * - Floor (matched run, tol_scale 1 against 0.01)
     -
     - 0.2212
     - 2.741
     -

.. list-table:: IIP2 budget at tt, 96/0.5 quad and four-stripe RC, schematic, one sigma (make iip2-budget)
   :header-rows: 1

   * - Group
     - Devices
     - Share (uV at the IF)
     - Share (ppm at the pins)
     - Phase (deg)
   * - RC pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - quad switches
     - 4/4
     - 5.508
     - 61.61
     - -32
   * - IF tuning capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - LO duty through the buffer
     - 0/34
     - under the floor
     - under the floor
     -
   * - RF pair
     - 0/2
     - under the floor
     - under the floor
     -
   * - RT and RE
     - 0/3
     - under the floor
     - under the floor
     -
   * - coupling capacitors
     - 0/2
     - under the floor
     - under the floor
     -
   * - followers
     - 0/8
     - under the floor
     - under the floor
     -
   * - bias sinks
     - 0/12
     - under the floor
     - under the floor
     -
   * - rf_input
     - 0/4
     - under the floor
     - under the floor
     -
   * - Sum in power
     -
     - 5.508
     - 61.61
     -
   * - 16 mismatch samples, rms about the matched phasor
     -
     - 6.598
     - 73.79
     -
   * - 16 mismatch samples, mean and sigma
     -
     - 5.643 +- 3.455
     - 63.4 +- 38.9
     -
   * - Floor (matched run, tol_scale 1 against 0.01)
     -
     - 0.1451
     - 1.623
     -

The floor sits at least 27 dB under the smallest share that each table reports. The quad switches still hold the whole
budget, now 64 ppm at one sigma extracted and 62 ppm on the schematic,
13 dB under the 48/0.15 switches' 293 and 250 ppm. Every other group, the RC pair included, lies under the floor
plus 20 dB, and together they add 1.2 uV extracted and 1.4 uV on the schematic in power. The budget's sum is 1.2 dB
(extracted) and 1.6 dB (schematic) under the samples' rms distance from the matched phasor, near the edge of what
16 samples can tell. The two views' shares at the pins agree within 0.4 dB, so the drawing does not set the
spread. Further area or length in the switches would
cut the share again, but 96/0.6 costs 1 dB of gain and the noise row already moved by 0.7 dB, so the stretch row
at +50 dBm stays open (signoff/pending).


IQ pair
=======

The IQ pair puts two paths of the single mixer on one RF input and feeds their quads in quadrature, so that a
receiver can combine the two IF outputs outside the IP and reject the image at 1.8 GHz. ip/iq_mixer.spice joins
one rf_input, two each of mixer_bias, rf_gm, lo_quad, lo_buffer and if_buffer, and two new leaves, lo_iq and
iq_bias. The single mixer's leaves are used as they are, with one change to mixer_bias described below.

.. code-block:: text

    rf_p/rf_n -- rf_input --+-- rf_gm -- lo_quad (I) -- if_buffer -- if_i_p/if_i_n
                            +-- rf_gm -- lo_quad (Q) -- if_buffer -- if_q_p/if_q_n
    lo_p/lo_n -- lo_iq: coupling, polyphase, gain stages --+-- lo_buffer (I) -- quad (I) gates
                                                            +-- lo_buffer (Q) -- quad (Q) gates
    ibias -- iq_bias: reference, tails -- gate line to both mixer_bias cells

lo_iq
-----

The LO enters through 3.3 pF MIM capacitors and drives a three-stage RC polyphase filter of res_high_po_5p73 and
cap_mim_m3_1, with the I and Q inputs of its first stage tied. The stages are 200, 400 and 800 ohm with poles at
1.3, 1.85 and 2.6 GHz (612, 215 and 77 fF). Driven so, the four outputs have equal amplitudes for matched parts,
and the RC spread shows as phase. A nodal calculation with ideal parts, a 50 ohm source a side and 40 to 80 fF of
load gives at most 0.22 degrees over res_high_po at +/-15 percent and MIM at +/-11 percent, and 0.15 to 0.22
degrees for 1 fF more on one Q output than on I. Of the filter's parts, the last stage's R sets the mismatch:
1 percent of sigma on each R of the last stage gives 0.27 degrees and on each of the second 0.04 degrees, so R3 is
5.73 um wide and 13 um long.

The filter loses 7 to 8 dB of the LO's open-circuit voltage, so each phase is followed by a resistively loaded
nfet pair (24/0.15, 0.3 mA a side) with two 1.8 kohm stripes a side for RL. Its gain is gm RL and its limited
swing the tail current times RL, so both are set by parts that match, and its output drives the LO buffer's own AC
coupling. At -6 dBm the buffers see 0.36 V differential at tt, what the single mixer's buffer sees at about
-8 dBm, and at 0 dBm 0.48 V, where the pair has begun to limit (a transient of lo_iq with two lo_buffers, outside the
sign-off, schematic). The drawn cell gives about 1.5 dB less swing, from the capacitance of its outputs and s3 nets. The filter input is biased at 0.68 vdd from a 3.5/7.5 kohm divider through 3 kohm feeds, which keeps
the tails above 0.25 V at ss_cold and lets the gain stages start within the supply ramp (see "Start-up" below).

lo_iq is drawn as one cell (layout/lo_iq.py, doc/layout.png). The four phases of the filter are 90-degree turns of
one drawn quarter, so every internal LO net has the same length and load; the two gain stages are mirror images,
each pair A C C A. A coupling between neighbouring phases acts as an extra polyphase branch: the first drawing had
0.7 fF between the s3a and s3d links and 0.13 fF on the other two sides, which cost 0.3 degrees, and grounded
metal 2 between the links cut it to 0.1 to 0.2 fF. The cell's own row (signoff/lo_iq.toml, lo_iq_phase bench:
0 dBm, tails from iq_bias, each output into an lo_buffer and 24 fF of route) holds the I/Q phase error at
1.85 GHz within 1 degree.

.. list-table:: lo_iq on its own, extracted (signoff run signoff/lo_iq.toml; ``make lo-iq-rc`` at tt)
   :header-rows: 1

   * - Corner
     - Phase error, capacitance only (deg)
     - With Magic's resistance (deg)
   * - tt
     - 0.042
     - 0.127
   * - ss_cold
     - -0.012
     -
   * - ff_hot
     - 0.378
     -

Resistance in the view moves the phase by 0.085 degrees at tt, under the 0.1 degrees held for the cell. Magic
reads the heads of the 90-degree turned quarters differently (2.7 ohm between a head's terminal and its node in
quarters a and c against 0.3 to 0.4 ohm in b and d on an earlier drawing), and 2.5 ohm in series with C1 is
worth about 1 degree, so this figure moves with small changes of the drawing.

iq_bias and the bias of the two paths
-------------------------------------

Each mixer_bias has its own reference device (10/0.5 um), which alone would move the I and Q sinks apart by about
1.9 percent of current at one sigma. mixer_bias therefore gained a port vbn, the gate line of its sinks and of its
feed mirror. The single mixer ties vbn to ibias, so its circuit and its mismatch samples are unchanged (mix at tt:
9.803 dB before and after). In the IQ pair both mixer_bias cells take vbn from the pair's ibias net, which
iq_bias holds with the one reference (a wide-swing cascode with its own cascode bias, as in mixer_bias), and
their own references are tied off (ibias to vss). iq_bias also mirrors the two 0.6 mA tails of the gain stages
(120/1 each, about 0.3 percent apart at one sigma). The I path's v_rfcm biases both RF pairs; the Q path's
v_rfcm output stays on its own decoupling.

Floorplan and wire loads
------------------------

Only the nets between leaves carry estimated wire loads in ip/iq_mixer.spice. The floorplan places rf_input in
the middle of the left edge with the I path above and the Q path below it, each path laid out as the single
mixer, lo_iq on the axis at the right and iq_bias beside it. The two LO routes from lo_iq to the LO buffers are
mirrored about the axis and of equal length. A 1 um metal 2 route has 17.5 aF/um2 and 37.8 aF/um of edge to the
substrate in the kit's Magic tech file, about 0.09 fF/um, taken as 0.12 fF/um with crossings and neighbours.

.. list-table:: Routes between the IQ pair's leaves
   :header-rows: 1

   * - Net
     - Route
     - Length (um)
     - Load (fF)
   * - g_p, g_n
     - rf_input to both RF pairs
     - 300
     - 36
   * - li_p, li_n, lq_p, lq_n
     - lo_iq to each LO buffer, mirrored
     - 200
     - 24
   * - tail_i, tail_q
     - iq_bias to lo_iq
     - 100
     - 12
   * - ibias
     - gate line to both mixer_bias cells
     - 500
     - 60

The nets inside each path keep the single mixer's estimates, and the p-well junction estimates stay beside each
rf_gm and if_buffer. 1 fF more on li_p than on li_n moves the quadrature by 0.2 degrees (``make iq-budget``), so
the two LO routes must match within about 1 fF.

Results
-------

The iq_mix bench drives the pair with -30 dBm at 1.9 GHz and 0 dBm of LO, and reads the 50 MHz phasors of both
outputs over 40 to 80 ns. The image rejection is computed from their amplitude ratio g and the departure phi of
their phase difference from -90 degrees (Q lags I for the wanted tone)::

   IRR = |1 + g e^(j phi)|^2 / |1 - g e^(j phi)|^2

.. list-table:: IQ pair without mismatch, rf_input, rf_gm, lo_quad and lo_iq extracted (signoff run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - gain I / Q (dB)
     - 9.243 / 9.242
     - 10.971 / 10.973
     - 6.918 / 6.919
   * - amplitude ratio (dB)
     - -0.001
     - +0.003
     - +0.001
   * - quadrature error (deg)
     - +0.019
     - +0.084
     - -0.336
   * - image rejection (dB)
     - 75.4
     - 62.5
     - 50.7
   * - image rejection at -6 dBm of LO (dB)
     - 70.3
     - 62.8
     - 50.7
   * - gain change at -6 dBm of LO (dB)
     - 0.001
     - 0.001
     - 0.006
   * - quad-gate quadrature error, iq_lo (deg)
     - -0.008
     - -0.077
     - +0.330
   * - supply current (mA)
     - 24.73
     - 23.92
     - 26.00

Each path keeps the single mixer's gain within 0.6 dB (9.80, 11.49 and 7.53 dB): the second RF pair doubles the
load on the input network. The input return loss with two RF pairs is 8.7, 8.9 and 8.3 dB at tt, ss_cold and
ff_hot (iq_input_match bench, ``make iq-datasheet``), against 11.3 dB for the single mixer. The systematic
quadrature error is the polyphase's residue with its layout (lo_iq's row above) and the buffers' AM-to-PM on the
0.016 dB that lo_iq's outputs differ by (0.05 degrees at 3.3 degrees per dB). The supply row holds
24.73 mA at tt against 25 mA; the two gain stages and the divider take 1.36 mA of it.

The iq_image bench runs the wanted tone and then the image at 1.8 GHz and forms the sum V_I + j V_Q of each,
referred to its own tone at the pins. On four mismatch samples at tt the rejection read so departs from the formula
by -1.12, -0.63, -0.18 and +0.07 dB at 45 to 53 dB of rejection (signoff run), and by +1.34 dB without mismatch,
where both read near 66 dB. The iq_image_formula row (within 1 dB) is missed at one sample of four and stays open
in signoff/pending. The departure is not traced yet.

Start-up
--------

The iq_startup bench ramps vdd, the reference and the LO together over 50 ns, as the single mixer's does, and
reads both quads. Two faults showed there. The gate line carries the sinks of both mixer_bias cells and the tails,
and with the ramped reference alone the quad sinks were still off when vdd reached 1.98 V at ff_hot, so the quad
drains sat at vdd (1.983 V against the 1.96 V row). iq_bias therefore decouples the gate line to vdd with 5 pF,
which lifts it with the supply to under its final level. And with 10 kohm feeds and a 14/30 kohm divider, the
filter's input bias charged the 3.3 pF couplings some 40 ns after the ramp at ss_cold and 1.98 V: the gain
stages and the buffers toggled only then, and the latched buffers' first edges lifted a quad gate to 2.06 V. The
stiffer divider and 3 kohm feeds cure it.

.. list-table:: Start-up of the IQ pair (signoff run)
   :header-rows: 1

   * - Case
     - Settles in (ns)
     - Largest quad terminal voltage (V)
   * - tt
     - 177
     - 1.633
   * - ss_cold
     - 224
     - 1.690
   * - ff_hot
     - 131
     - 1.709
   * - ff, low R and C, -40 C, 1.98 V
     -
     - 1.724
   * - ss, high R and C, -40 C, 1.98 V
     -
     - 1.904

IQ pair under mismatch
----------------------

The two paths draw their own mismatch: within a sample their output offsets differ by 3.1 mV at one sigma over
16 samples (iq_offset_split row, at least 0.5 mV), where copies made with m would give zero.

.. list-table:: Image rejection under mismatch at tt, extracted drawn cells
   :header-rows: 1

   * - Run
     - Mean less 3 sigma (dB)
     - Mean, worst (dB)
     - Quadrature error, amplitude ratio (one sigma)
   * - signoff run, 16 samples
     - 34.85
     - 47.78, 40.70
     - 0.49 deg, 0.044 dB
   * - ``make iq-mismatch``, 64 samples
     - 32.15
     - 49.07, 40.35
     - 0.46 deg, 0.044 dB

The row iq_image_rejection_mismatch (at least 35 dB at 3 sigma) is missed by 0.15 dB in the signoff run, and the
64-sample run (doc/iq_histogram.png, drawn by doc/iq_histogram.py) gives 32.15 dB. No sample of the 64 falls under
35 dB, and the median is 48.4 dB: the rejection in dB has a long upper tail, which widens its sigma as the run
grows, so the 3-sigma figure in dB sits well under the worst sample. The LO buffers set nearly all of
the quadrature error (below), and the single mixer's lo_buffer is used unchanged. Three attempts on the gain
stages, each on the same eight samples with lo_iq as schematic (samples paired by keeping the device order),
showed that the LO path ahead of the buffers cannot buy the missing margin:

.. list-table:: Attempts on eight paired samples at tt, lo_iq schematic
   :header-rows: 1

   * - Attempt
     - Mean less 3 sigma (dB)
     - Quadrature error, rms (deg)
     - Supply (mA)
   * - gain stages as designed, 0.6 mA tails
     - 33.2
     - 0.548
     - 24.64
   * - tails doubled, twice the limited swing into the buffers
     - 33.7
     - 0.482
     - 26.34
   * - tails doubled into half the load, the same swing with faster edges
     - 32.4
     - 0.541
     - 26.43

Doubling the buffers' drive removes an eighth of the quadrature error and breaks the 25 mA supply row. The fix
lies in the buffers' own matching, larger devices in their first two stages, which changes the single mixer's
lo_buffer and is left to the step that draws it.

The LO buffers' own line
------------------------

Before the new leaves were sized, 16 mismatch samples of lo_buffer alone, driven as in the IQ pair (900 ohm a
side) and loaded by the quad gates, gave the spread of the quad-gate fundamental's phase (benches/lo_line.sp,
schematic):

.. list-table:: One lo_buffer under mismatch, 16 samples
   :header-rows: 1

   * - Corner, drive at the buffer input
     - Phase, one sigma (deg)
     - I/Q line, times sqrt(2) (deg)
     - AM-to-PM (deg/dB)
   * - tt, 0.36 V
     - 0.341
     - 0.48
     - 3.25
   * - tt, 0.48 V
     - 0.309
     - 0.44
     - 2.77
   * - ss_cold, 0.38 V
     - 0.832
     - 1.18
     - 4.25
   * - ss_cold, 0.50 V
     - 0.702
     - 0.99
     - 4.04

At 3 sigma that is 1.4 degrees at tt against the 0.65 degrees that the plan gave the buffers. A 0.1 dB change of
the buffer's input moves its phase by 0.28 to 0.33 degrees at tt and 0.40 to 0.43 degrees at ss_cold.

Image-rejection budget
======================

Each share below is the change of the Q/I amplitude ratio and of the quadrature error for one device moved by
3 sigma each way in a copy of the iq_mix deck, scaled to one sigma from the kit's mismatch figure for its size,
as in the IIP2 budget. Only the I path's and p side's devices are moved, and each share counts once for every
device that mirrors it; four mirror runs agree with their moved devices. Devices and groups add in power. The
view is the pair with rf_input, rf_gm, lo_quad and lo_iq extracted, at tt (benches/iq_budget/run.py, the
script of ``make iq-budget``, beside its own 16-sample run). The floor (tolerances ten times tighter) moves the ratio by 0.00004 dB and the error by
0.0001 degrees.

.. list-table:: Image-rejection budget at tt, one sigma
   :header-rows: 1

   * - Group
     - Amplitude ratio (dB)
     - Quadrature error (deg)
   * - polyphase R
     - 0.0001
     - 0.086
   * - polyphase C
     - 0.0000
     - 0.010
   * - gain stage pairs
     - 0.0000
     - 0.007
   * - gain stage RL
     - 0.0000
     - 0.011
   * - tails in iq_bias
     - 0.0001
     - 0.060
   * - LO buffers
     - 0.0020
     - 0.530
   * - quads
     - 0.0001
     - 0.000
   * - IF poles (RC, Ct, the followers' series R and shunt C)
     - 0.0060
     - 0.024
   * - RF pairs and RT (RE and CC included)
     - 0.0078
     - 0.040
   * - followers
     - 0.0083
     - 0.003
   * - mixer_bias sinks
     - 0.0160
     - 0.049
   * - mixer_bias replicas (feed, cascode bias)
     - 0.0389
     - 0.104
   * - sum in power
     - 0.0440
     - 0.555
   * - 16 mismatch samples of the same run, sigma
     - 0.0603
     - 0.507

The LO buffers' first three stages (xn1, xp1, xn2, xn3 and xp3 of each side) take nearly all of the quadrature
error, in line with their measured line above. The largest ratio line is each mixer_bias's own feed and cascode
bias (XMf, XMpd, XMp1, XMcb), which sets that path's cascode gate and v_lob; the plan's budget did not list it.
About 0.04 dB of ratio in power stays unexplained: several buffer and polyphase devices respond with an even term
larger than the linear one, which a linear budget does not capture. The budget ran on an earlier drawing of lo_iq,
before the filter's input bias was made stiffer for the start-up; the signal path is the same.

Behavioural model
=================

model/folded_mixer.va computes

- i_rf = G1 v_rf - G3 v_rf^3, each half of it held at or above -I2, because a side's quad current can fall to
  zero but not below;
- tsw w' + w = tanh(v_lo / vlim), the switching function of a limited LO;
- v_if = (Kc w (i_p - i_n) + Vos) through two real poles at f1 and f2, about vcm.

v_rf and v_lo are the differential pin voltages. The LO buffer limits, so w is a square of unit height whose
edges are the buffer's (tsw) and not the LO's slope, and vlim (14 mV) only rounds the limiter for the solver, 30 dB
under the LO pin amplitude at -6 dBm. The pins carry the fitted input admittances, the bias pin a resistance and
the supply a constant current, so the model drops into the transistor fixture in place of the top level.

The model bench (``benches/model/bench.py``, a command bench) fits every corner from its own runs on the
extracted core. Its block fixture (benches/model/blocks.spice) joins the five blocks with their p-well junction
estimates but without the top level's routes, so that its comparison also checks the top level.

- **IF path.** The LO runs at 0 dBm and the RF is idle, and seven 10 uA differential tones from 50 MHz to 1.5 GHz
  are injected into the quad drains. ``|Z|`` gives Z0, f1 and f2 by a linear fit of ``1/|Z|^2``. The same run gives the
  mean drain voltages, the output common mode, the supply current and the bias pin voltage.
- **Front end.** The quad drains and the follower gates are held at those mean drain voltages, and ammeters sit in
  the quad source lines. One run at -30 dBm gives the small-signal transconductance, I2 (the mean quad current of
  a side) and the port admittances.
- **Third order.** The whole transistor mixer (benches/model/whole.sp) runs at -30, -18 and -14 dBm with 0 dBm of
  LO, and G3 is the clipped cubic whose compression follows that of the 50 MHz output, with G1 set by the lowest
  level. The third order of the RF pair alone left out what the quad and the followers add.
- **Switching.** At -30 dBm, the limited-LO function times the quad current is fitted to the commutated current in
  the holding sources, which sets tsw. The share of the RF current that reaches the IF is then read at 50 MHz, and
  Kc is that share over the function's own, times Z0.
- **Offset.** Vos is the offset deck's figure without mismatch.

The same whole-mixer deck runs the mix tone at -6 and +6 dBm of LO and a two-tone at 1.90 and 1.91 GHz (-25 dBm
a tone, IM3 at 40 and 70 MHz over 200 ns). The model then runs the mix deck at -6, 0 and +6 dBm of LO, the same
two-tone and the eight levels of the p1db bench. The bench prints the gain error at 0 dBm (model_agreement), the
IIP3 error (model_iip3_error, within 1 dB) and the largest gain error over the three LO levels
(model_lo_gain_error, at most 0.2 dB). It takes about 4.3 minutes a corner on one core, 3 of them in the
transistor runs.

.. list-table:: Model bench, extracted core (signoff run)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Transistor gain, model gain (dB)
     - 9.803, 9.808
     - 11.493, 11.490
     - 7.534, 7.547
   * - Model less transistors (dB)
     - 0.005
     - -0.003
     - 0.013
   * - Transistor IIP3, model IIP3 (dBm)
     - -0.896, -0.856
     - -1.651, -1.672
     - 0.049, 0.004
   * - Model less transistors, IIP3 (dB)
     - 0.040
     - -0.021
     - -0.045
   * - Largest gain error over -6, 0 and +6 dBm of LO (dB)
     - 0.010
     - 0.007
     - 0.015
   * - Model P1dB, transistor P1dB (dBm)
     - -11.07, -10.55
     - -12.09, -11.38
     - -10.14, -9.62
   * - G1 (mS), G3 (mA/V^3), I2 (mA)
     - 11.47, 83.5, 0.597
     - 12.53, 101.2, 0.603
     - 10.16, 66.4, 0.588
   * - Kc (ohm), tsw (ps)
     - 453.2, 6.35
     - 518.9, 8.20
     - 385.9, 6.27
   * - f1, f2 (MHz)
     - 139.6, 979
     - 114.3, 805
     - 176.0, 1223
   * - Vos (mV)
     - -0.048
     - -0.054
     - -0.038

The model's IIP3 now sits within 0.05 dB of the whole transistor mixer's at every corner. Before the third order
was taken from the whole path, the model read 1.80 dBm against -1.34 dBm at tt (3.1 dB high). Its gain holds
within 0.015 dB of the transistors' from -6 to +6 dBm of LO, where the tanh of the pin voltage lost 0.56 dB at
-6 dBm. The model's P1dB lies 0.5 to 0.7 dB under the transistors'. Its cubic is fitted from -30 to -14 dBm,
and P1dB lies beyond that span. The defaults in ``model/folded_mixer.va`` are the tt fit above.

When a fit of a broken path leaves the model compressing at its lowest level, as the planted fault on the quad
source routes does, the bench leaves out the model's P1dB with the reason and still prints the agreement figures,
which show the break.

The first IF path fit took ``|Z|`` from an AC run at the LO's idle point, where all four switches conduct. The model
then read 1.27 dB under the transistors at tt, because the drain impedance with the LO switching is 0.9 dB higher
(404 against 365 ohm at 50 MHz). The fit now injects its tones with the LO running. The share of the RF current
that reaches the IF is also taken at 50 MHz, and not from the fit of the whole commutated waveform, which weighs
the sum products and read 0.5 dB low.

The drawn core
==============

Three leaves are drawn with gdstk, one short script a cell on a shared module of drawing primitives
(``layout/primitives.py``: MOS rows with their contacts and gate bars, tap rings, resistor stripes, MIM plates,
metal stacks). ``layout/rf_input.py`` draws rf_input (159.2 x 51.2 um), ``layout/rf_gm.py`` rf_gm
(102.1 x 122.0 um) and ``layout/lo_quad.py`` lo_quad (71.9 x 91.4 um). ``layout/plot.py`` draws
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
- The quad's four switches (96/0.5, eight fingers of 12 um) sit in one cross-coupled common-centroid row. Their
  end dummies stand on the field beside the diffusion, because Magic puts a shorted dummy's whole source node area
  on it a second time (see the design faults). A grounded metal 2 line runs between the LO and source buses, and a
  second one over the top of the switch ring, so that out_p and out_n see the LO nets alike.
- Each RC load is four res_high_po stripes of 37.05 um in one row, p n n p p n n p between two dummies, with
  the tuning capacitors above it.

Each cell is clean in Magic and KLayout DRC, matches in netgen LVS, and has one row of its own
(``signoff run signoff/rf_input.toml``, ``signoff run signoff/rf_gm.toml``, ``signoff run signoff/lo_quad.toml``):
rf_input's differential input return loss at 1.9 GHz into a stand-in for rf_gm's gates (at least 10 dB),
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
     - 11.77 / 11.31 / 11.26
     - 11.94 / 11.43 / 11.31
     - 11.13 / 10.76 / 10.83
   * - rf_gm, gm (mS), schematic / extracted / with resistance
     - 12.29 / 11.63 / 11.27
     - 12.85 / 12.20 / 11.81
     - 11.21 / 10.59 / 10.28
   * - lo_quad, transimpedance (ohm), schematic / extracted / with resistance
     - 296 / 287 / 300
     - 322 / 313 / 326
     - 263 / 255 / 267

rf_input's bench stands each gate of rf_gm as the extracted rf_gm's own gate input at 1.9 GHz:
``benches/rf_gm_gate.sp``, an AC run of the extracted rf_gm driven differentially from v_rfcm, gives 425 fF in
parallel with 1982 ohm on g_p and 419 fF with 2534 ohm on g_n at tt (415 to 436 fF over the three corners). The
first rf_gm had given 296 fF a gate, and the redrawn one's gate wiring adds the rest. With the old stand-in the row
read 12.47, 12.59 and 11.77 dB. With the ff_hot load at every corner it reads 11.22, 11.33 and 10.69 dB.

lo_quad's transimpedance fell from 301 to 287 ohm at tt and from 270 to 255 ohm at ff_hot with the longer
switches, which take a smaller share of the RF current against RT, and its row keeps 4 ohm at ff_hot. The quad
source sits 90 mV lower at ff_hot (0.65 against 0.73 V in the conv bench), since the switches need more Vgs and the
v_lob replica in mixer_bias is unchanged.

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

``make rc`` runs the mix bench at tt, ff_hot and ff_hot with 1.62 V with each drawn cell alone in Magic's
resistance view, the other two capacitance-only, and with all three, beside the capacitance-only view. A gain from
added resistance is Magic's, and the whole could hide one cell's loss behind another's artifact, so each cell's
share is printed beside the whole:

.. list-table:: ``make rc``, conversion gain (dB), each share against the capacitance-only view
   :header-rows: 1

   * - Case
     - Capacitance only
     - rf_input alone
     - rf_gm alone
     - lo_quad alone
     - All, less capacitance only
     - All
   * - tt
     - 9.803
     - +0.013
     - -0.296
     - +0.194
     - -0.070
     - 9.733
   * - ff_hot
     - 7.534
     - +0.024
     - -0.288
     - +0.150
     - -0.096
     - 7.438
   * - ff_hot, 1.62 V
     - 7.207
     - +0.024
     - -0.291
     - +0.109
     - -0.144
     - 7.063

The run fails on rf_gm's share, which is open (see above). The redrawn lo_quad gains 0.19 dB with resistance.
``make rc-trace`` (``benches/rc_trace.py``) shorts its resistors group by group in a copy of the run's netlist at
tt, with lo_quad alone in the resistance view, and reruns the mix deck:

.. list-table:: ``make rc-trace``, redrawn lo_quad, mix bench at tt (dB)
   :header-rows: 1

   * - Resistors shorted
     - Count
     - Gain
     - Change
   * - none
     - 0
     - 9.997
     - 0
   * - RC heads, output side
     - 23
     - 9.988
     - -0.009
   * - RC heads, vdd side
     - 12
     - 9.996
     - -0.001
   * - switch drain fingers
     - 62
     - 9.996
     - -0.001
   * - tuning capacitor plates
     - 2
     - 10.002
     - +0.005
   * - other output routes
     - 13
     - 9.994
     - -0.003
   * - switch source fingers
     - 50
     - 10.087
     - +0.090
   * - source routes
     - 12
     - 10.027
     - +0.030
   * - gate nets (lo_p, lo_n)
     - 91
     - 9.717
     - -0.280
   * - the rest (vss, vdd)
     - 1540
     - 9.995
     - -0.002
   * - all
     - 1805
     - 9.803
     - -0.194

With every resistor shorted the copy gives the capacitance-only 9.803 dB, so the split is complete. The source
fingers and routes cost 0.12 dB together, which is real diffusion and contact resistance. The gate nets raise the
gain by 0.28 dB: the 12 um fingers are fed from one end, and Magic puts each gate tap mid-finger and reads about
half the finger's resistance, where the channel sees a third. The RC heads that Magic counts on top of the kit
model now cost 0.01 dB, since four stripes a side share them. The cell's own share in Magic's view is +0.19 dB at
tt, under the 0.2 dB that each drawn cell is held to.

The same trace on the 48/0.15 quad with single RC stripes (run before the redraw) put its +0.149 dB at tt in two
artifacts: Magic left out the junction areas of the source dummies in its resistance view (+0.094 dB), and it
counted the RC heads a second time (+0.086 dB). The source fingers and routes cost 0.136 dB there, and the gate
nets gave +0.106 dB. The redrawn quad has no dummy on its source diffusion, so the first artifact is gone.

The if_buffer output resistors (res_generic_po, 4 by 2 um, 24 ohm) are not drawn yet. Drawn as they stand, each
head would add about 20 ohm, so they need the same treatment when if_buffer is laid out.

Schematic against extracted
===========================

Each locked and project row at the three corners, from ``signoff run signoff/mixer.toml`` (extracted core) and
from ``signoff sim signoff/mixer.toml mix p1db offset startup lo_loop lo_margin noise --schematic`` (schematic).
The IIP2 rows on the schematic are from the mismatch run of ``make iip2-budget``.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Row
     - tt: schematic, extracted, difference
     - ss_cold
     - ff_hot
   * - Conversion gain (dB)
     - 10.67, 9.80, -0.87
     - 12.26, 11.49, -0.77
     - 8.43, 7.53, -0.90
   * - Gain at 1.62 V (ff_hot) and at 85 C (ss_cold) (dB)
     -
     - 10.02, 9.04, -0.98
     - 8.13, 7.21, -0.92
   * - Input P1dB (dBm)
     - -11.07, -10.55, +0.52
     - -12.04, -11.38, +0.66
     - -10.23, -9.62, +0.61
   * - Sum-product rejection (dB)
     - 40.53, 41.20, +0.67
     - 43.52, 44.08, +0.56
     - 36.85, 37.63, +0.78
   * - Output offset, mean plus 3 sigma of 30 samples (mV)
     - 4.5, 5.6, +1.1
     -
     -
   * - Supply current (mA)
     - 11.37, 11.41, +0.04
     - 11.03, 11.07, +0.04
     - 11.88, 11.91, +0.03
   * - Quad load drop, larger load (V)
     - 0.324, 0.324, 0
     - 0.362, 0.362, 0
     - 0.282, 0.282, 0
   * - Drop at 85 C, ss_cold (V)
     -
     - 0.383, 0.383, 0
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
     - 1.740, 1.759, +0.019
     - 1.610, 1.596, -0.014
     - 1.918, 1.941, +0.023
   * - Quad terminal voltage at -40 C (ff_hot), at 1.98 V (ss_cold) (V)
     -
     - 1.935, 1.951, +0.016
     - 1.887, 1.912, +0.025
   * - Gain shift at -6 dBm LO (dB)
     - 0.003, 0.005, +0.002
     - 0.000, 0.001, +0.001
     - 0.000, 0.001, +0.001
   * - Quad sink fall (percent)
     - 1.42, 1.55, +0.13
     - 1.65, 1.40, -0.25
     - 2.65, 2.30, -0.35
   * - Follower sink fall (percent)
     - 0.42, 0.50, +0.08
     - 3.37, 2.75, -0.62
     - 0.54, 0.47, -0.07
   * - SSB noise figure, .noise estimate (dB, stretch)
     - 16.10, 16.69, +0.59
     - 15.42, 15.91, +0.49
     - 17.10, 17.79, +0.69
   * - IIP2 of the matched circuit (dBm)
     - 79.68, 79.69, +0.01
     -
     -
   * - IM2 under mismatch, mean plus 3 sigma of 16 samples (ppm)
     - 180.0, 201.7, +21.7
     -
     -

Extraction costs 0.77 to 0.98 dB of gain, nearly all of it in the capacitance that the drawn cells add at the RT
and quad source nodes, where it takes a share of the 1.9 GHz current. The redrawn rf_gm costs more than the first
drawing did (0.65 to 0.79 dB). Its drains carry 327 and 309 fF of extracted capacitance (d_p, d_n), of which
about 177 fF is Magic's metal 4 to metal 3 capacitance beside each pair of MIM plates, in parallel with CC. How
the rest splits between the drain sheets, the metal 4 line over the B sheets and the junctions was not traced. The
offset grows from 4.5 to 5.6 mV. The specification takes the offset on the schematic transistors, and the
extracted figure is the stricter of the two. On the schematic P1dB sits at -11.07 dBm at tt, under the project's
-11 dBm margin row, which is judged on the extracted core as the locked row is.

=============
Design review
=============

The plan went through one review round before design work, by reading and arithmetic only, against the specification.
The first cut was then reviewed with reruns of its benches at crossings of the ranges, and the changes that closed
the corners and drew the core were read again by a fresh reviewer given only the specification and the changed
plan. Each table keeps the faults that a round could show, their fixes, and the run that covers each, with the
result of that run today. Runs are named by the command that made them, and "signoff run" stands for
``signoff run signoff/mixer.toml``, whose benches simulate the drawn cells (rf_gm and lo_quad, and rf_input since
the last round) from their capacitance-only extraction ("extracted").

The IP has no logic, so the review had no logic sequences to check, and there is no logic fault.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - R1
     - Gain at ff_hot near 6 dB once the input coupling, the RF pair's body effect and the quad source
       capacitance are counted
     - fatal
     - 6 pF input coupling, RF pair in isolated p-wells with body tied to source, short cascodes at the quad
       sinks, 2RE = 40 ohm, a budget per corner
     - mix bench, conversion_gain row; budget bench for the estimate against simulation
     - 9.70 dB tt, 11.50 dB ss_cold, 7.31 dB ff_hot, extracted (signoff run). Met. The perfect-switch estimate
       is 13.1 dB at tt (design report)
   * - R2
     - Quad source budgeted at its idle level, leaving 0.1 V of Vds at P1dB
     - serious
     - Source budgeted on the LO plateau, capacitive divider to 0.6 to 0.8 V pp at the gates
     - p1db bench (quad's least Vds), input_p1db row; op bench
     - P1dB -10.08 dBm, least quad Vds 0.52 V at the last level under 1 dB, extracted (signoff run). The gate
       high is 1.53 V at tt and 1.57 V at ss_cold, above the plan's 1.4 V, because the switches need 0.85 V of
       Vgs and the quad source now sits 0.35 V over it (op bench; design report)
   * - R3
     - LO start lifts the quad gates to about 2.4 V at ff_hot
     - serious
     - The reduced gate swing of R2
     - startup bench, quad_terminal_voltage rows (the project's own, at most 1.96 V)
     - 1.74 V tt, 1.59 V ss_cold, 1.90 V ff_hot, extracted (signoff run); see R14
   * - R4
     - RF sink without compliance at ff_hot, its drain capacitance shunting RE
     - serious
     - v_rfcm from a replica that holds the RF sources near 0.5 V at every corner
     - op bench at three corners; mix bench at ss_cold and ff_hot
     - RF sink top 0.50, 0.48 and 0.50 V; RF pair Vds 0.71, 0.48 and 0.96 V at tt, ss_cold and ff_hot,
       extracted (``signoff sim signoff/mixer.toml op``)
   * - R5
     - Start-up judged on a state the silicon never has (equal LO phases, reference on at vdd = 0)
     - serious
     - vdd, the reference and the LO ramp together over 50 ns; settling judged on per-LO-period averages
     - startup bench, startup row
     - 197, 234 and 158 ns at tt, ss_cold and ff_hot against 1000 ns, extracted (signoff run)
   * - R6
     - The IIP3 run cannot resolve its tones in a 40 ns window
     - serious
     - 200 ns window for two-tone runs, the same grid in the measurement tests
     - pytest two-tone case with a known IM3; iip3 row
     - The pytest cases pass. Model IIP3 1.49, 2.06 and 1.17 dBm at tt, ss_cold and ff_hot (signoff run, model
       fitted on the extracted core); the whole transistor mixer gives -0.37 dBm at tt (``make two-tone``). Met
   * - R7
     - The model cannot see output-side compression or dead time, so IIP3 could pass on a model without them
     - serious
     - Fit G1, G3, a one-sided clip, Kc and Vsw with the LO switching; compare the model's P1dB at tt
     - model bench, model_agreement and iip3 rows; datasheet
     - Model less transistors -0.005, -0.012 and 0.000 dB (signoff run); model P1dB -9.86 dBm against -10.08 dBm
       for the transistors at tt (datasheet). The model fault (route loads on the quad sources written in nF) is
       caught by model_agreement at every corner. Met
   * - R8
     - The offset row will run on the extracted core once it is drawn
     - minor
     - None: the extracted core keeps every device's mismatch and adds the layout's asymmetry
     - output_offset row
     - 12.6 mV (mean plus 3 sigma of 30 samples at tt) on the extracted core (signoff run), 9.8 mV on the
       schematic (``signoff sim signoff/mixer.toml offset --corner tt --schematic``)
   * - R9
     - The model's offset is zero without mismatch
     - minor
     - Vos defaults to the systematic offset, and the datasheet gives the 3 sigma value
     - datasheet
     - Vos defaults to the fitted systematic offset (0.043 mV at tt, about 0.04 mV at every corner); the
       datasheet gives 12.6 mV at 3 sigma for system runs. Met


Review of the first cut
=======================

The benches of the first cut were rerun on the schematic at the three CI corners and at crossings of the
specification's ranges. Crossings are named by transistors, R and C, temperature and supply. Today's results are
extracted unless marked.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - R10
     - Gain 5.58 dB at ff, low R and C, 85 C, 1.62 V (6.56 dB at ff_hot), with the core not drawn yet
     - fatal
     - RF pair 204/0.18 um for output resistance at low Vds, RC 545 ohm, followers 144 um, after locating the
       supply and resistor sensitivity (design report, "Gain over the ranges")
     - make crossings (mix, extracted and schematic); conversion_gain and conversion_gain_fast_hot_low_supply
       rows
     - 6.89 dB at ff, low R and C, 85 C, 1.62 V; 7.57 dB there on the schematic; at least 7.4 dB at every other
       crossing (make crossings). 7.31 dB at ff_hot (signoff run). About 0.5 to 0.7 dB of each is resistor heads
       and gate bus that no extraction here holds (N1)
   * - R11
     - Mean quad load drop 0.371 V at ss, high R and C, 85 C, 1.62 V, leaving little room for more RC
     - serious
     - Every gain step keeps the drop at most 0.39 V at the high-R, hot crossings; RC stopped at 545 ohm
     - quad_load_drop_slow_hot row (ss_cold at 85 C); make crossings
     - 0.381 V at ss, high R and C, 85 C (signoff run); 0.377 V at ff, high R and C, 85 C, 1.62 V (make
       crossings)
   * - R12
     - At -10 dBm the quad source falls to 0.30 V at ss_cold and the quad sink current from 0.60 to 0.48 mA
     - serious
     - The v_lob replica drops 0.35 V, so the quad source sits near 0.65 V and at 0.50 V or more in the LO
       crossings; the p1db bench prints the sink's fall against idle
     - p1db at all three corners; quad_sink_drop row (at most 5 percent)
     - 1.54, 1.87 and 2.92 percent at tt, ss_cold and ff_hot at the last level under 1 dB (signoff run).
       P1dB -10.08, -10.95 and -8.92 dBm
   * - R13
     - The IF output at 0.24 V at -10 dBm at ss_cold, the follower sink falling by 5 percent
     - serious
     - As R12; followers 144 um
     - p1db at all three corners; follower_sink_drop row
     - 0.44, 3.32 and 0.56 percent (signoff run)
   * - R14
     - 1.9794 V across a quad switch at ff_hot, the drains at vdd while the sinks are still off
     - serious
     - The cascode gate line and v_lob decoupled to vdd (MIM), so the sinks and quad gates follow the ramp
     - quad_terminal_voltage rows at every corner, at ff with -40 C and at ss with 1.98 V; make crossings
     - 1.74, 1.59, 1.90 V at the corners, 1.87 V at ff, -40 C, 1.98 V, 1.95 V at ss, -40 C, 1.98 V, at most
       1.93 V at the crossings, with the 50 ns ramp. A 10 ns ramp gives 1.98 V (N2)
   * - R15
     - The LO chain stops at ss_cold with -6 dBm of LO (gain -62 dB); the LO port has no 100 ohm match
     - serious
     - Low-threshold first two stages of each LO phase (42 uA and 17.7 dB at slow, -40 C, 1.62 V against
       1.5 uA and -5 dB); the LO input stays unterminated and the datasheet will give its impedance
     - lo_power_margin row at every corner; lo_margin at every crossing
     - At most 0.006 dB at the corners and 0.010 dB at the crossings (signoff run, make crossings); the gain
       holds to -16 dBm at ss_cold. The LO input is 3384 - j3313 ohm a side at tt at 0 dBm (lo_zin bench), given
       in the datasheet for every corner
   * - R16
     - The isolated p-well junctions are estimated capacitors, and extraction gives none
     - minor
     - Deep n-well tied to vdd through its ring; the RF pair's junction recomputed from the drawn wells (84 fF
       a source) and kept at the top level
     - mix on the extracted core
     - Drawn and met; the follower wells keep their estimate until if_buffer is drawn

Review of the changed plan
==========================

The changes that closed the corners and drew the core (RF pair length, RC, quad source level, bias decoupling to
vdd, followers, the low-threshold LO input stages, the drawn core, the new rows) were read by a reviewer given
only the specification and the changed plan, by reading and arithmetic. It found three serious and nine minor
faults and none fatal, and judged the RF pair, RC, follower and LO buffer changes sound.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - N1
     - Capacitance-only extraction leaves out series resistance in the degeneration path; 3.4 ohm a side uses up
       the worst crossing's margin
     - serious
     - A resistance extraction put about 29 ohm between the first rf_gm's sources and each RE body. RE redrawn as one
       tapped 24 um stripe, wide source buses, wide termination; bodies shortened by the hand-counted heads
     - hand count and a schematic run with the heads
     - Gain with heads 9.87 dB at tt, 7.18 dB at the worst crossing (schematic). A sheet solve of the drawn poly
       (its script went with the first drawing) confirmed the hand count; with the solved heads and gate bus the extracted gm is
       10.66 mS at tt and 9.64 mS at ff_hot, 0.72 and 0.47 dB under capacitance only. Magic's resistance
       extraction reads 2.2 dB under, of which 0.7 dB was not traced. All of this was the first drawn rf_gm;
       the redraw is R29
   * - N2
     - Start-up depends on the ramp; ss, -40 C, 1.98 V not in a row; the row must name its terminal pairs
     - serious
     - Decoupling capacitors are MIM; the row takes every terminal pair with the bulk; a row at ss with 1.98 V
     - quad_terminal_voltage_slow_high_supply row; startup at a 10 ns ramp
     - 1.952 V at ss, -40 C, 1.98 V with the 50 ns ramp; 1.979 to 1.980 V with a 10 ns ramp, at the rating but
       over the project's 1.96 V, so the datasheet will ask for at least 50 ns
   * - N3
     - The sink row reads at a level that moves with the corner
     - serious
     - The p1db bench also prints the sink falls at -11 dBm at every corner
     - p1db bench
     - The last level under 1 dB is -11 dBm at tt and ss_cold; at -11 dBm the falls are at most 2.31 and 3.32
       percent
   * - N4
     - The operating point table predates the changes; thin quad headroom at ss, high R, 85 C, 1.62 V
     - minor
     - Table rerun on the extracted core; the p1db bench prints the least quad Vds
     - op bench; p1db at three corners
     - Table updated (design report). Least quad Vds at the last level under 1 dB is 0.31 V at ss_cold
   * - N5
     - The load drop row checks a mean while the specification bounds each load
     - minor
     - None needed: the row takes the larger of the two loads' mean drops, and the ss_cold corner carries
       high R
     - quad_load_drop rows
     - 0.362 V at ss_cold and 0.381 V at ss_cold with 85 C. Mismatch of the loads is not run on this row
   * - N6
     - The offset row runs on the extracted core while the specification takes it on the schematic
     - minor
     - Both are run
     - output_offset row (extracted); offset --schematic
     - 12.6 mV extracted, 9.8 mV schematic, both against 30 mV
   * - N7
     - P1dB only on the schematic, and the hard-clip estimate (-7.8 dBm) does not explain -10.6 dBm
     - minor
     - P1dB is now taken on the extracted core; the compression mechanism is left to the model's fit
     - input_p1db row
     - -10.08 dBm extracted. The model bench's front-end run, with the quad drains held, shows the 1.9 GHz quad
       current already 0.99 dB compressed at -10 dBm, so the compression lies ahead of the quad drains; it was
       not split further between the RF pair and the current split
   * - N8
     - The item effects do not add up to the ss_cold gain
     - minor
     - Effects tabulated per lever at tt and the worst crossing; schematic and extracted tables at every corner
     - design report
     - The lever table was run at tt and the worst crossing only, not at ss_cold
   * - N9
     - The follower current is given as 1 mA and 0.75 mA in different places
     - minor
     - The followers run at 1 mA since the first cut; the design report says so
     - mix bench, supply current
     - 10.92 mA at tt
   * - N10
     - The low-threshold stages' current at ff_hot and with the LO off is not given
     - minor
     - lo_drive prints the LO buffer current with the LO running and idle
     - lo_drive
     - 2.05 mA running and 0.83 mA idle at ff, low R and C, 85 C, 1.62 V; 2.72 and 1.35 mA at ff, high R and C,
       -40 C, 1.98 V (make crossings)
   * - N11
     - LO duty cycle at the skewed sf and fs corners, and the LO input impedance not given
     - minor
     - Duty error printed at every crossing; impedance to the datasheet
     - lo_drive
     - At most 1.2 percent at the crossings. sf and fs are not run. The LO input impedance is in the datasheet
       (lo_zin bench)
   * - N12
     - The p-well area given fits one well a device, so the pair would not be common-centroid
     - minor
     - None needed: each side has two of the four ABBA quarter wells, 117.5 um2 each
     - layout/rf_gm.py, doc/layout.png
     - Drawn as A B B A

Review of the drawn core and the plan beyond the specification
==============================================================

The signed-off mixer was read again (its netlists device by device, the mix waveform at fast, hot and 1.62 V,
the layout picture, the model's equations) together with runs at crossings and LO levels on the extracted core.
The changed plan (the whole mixer drawn, IIP2 under mismatch, the IQ pair) was then read by one fresh reviewer
with only the specification beside it, by reading and hand calculation. R17 to R20 come from the first read,
R21 to R26 from the second, R27 from the phase of the LO sweep once the plan had been fixed, and R28 and R29
from runs of the signed-off mixer. Rows still open name the step of the plan that will cover them.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - R17
     - The generic-poly heads of RE and the termination and the rf_gm gate bus were in neither simulated view,
       about 0.7 dB of gain at tt and 0.5 dB at ff_hot by a sheet solve, so the worst crossing would sit near
       6.4 dB on silicon
     - serious
     - RE and the termination are res_high_po stripes, whose kit model holds their heads; the gate is fed from
       both ends of every finger through wide rails and lines
     - ``make rc``, ``make crossings``, the gain at ff_hot and 1.62 V
     - The drawn cells hold no generic-poly head in the signal path. Capacitance-only 9.76, 7.52 and 7.10 dB at tt,
       ff_hot and ff_hot with 1.62 V (signoff run), 9.63, 7.41 and 6.98 dB with resistance (``make rc``); worst
       crossing 7.10 dB extracted (``make crossings``)
   * - R18
     - The model's IIP3 sits 1.9 dB above the transistors' two-tone (1.49 against -0.37 dBm at tt)
     - serious
     - Fit the third order from the whole path; a transistor two-tone in the model bench at each corner
     - a project row on the model bench
     - The model's G3 is fitted from the whole mixer's compression, and the model bench runs the whole mixer's
       two-tone at each corner: model less transistors 0.040, -0.021 and -0.045 dB at tt, ss_cold and ff_hot
       (-0.86 against -0.90 dBm at tt), within the 1 dB of the model_iip3_error row (signoff run)
   * - R19
     - The model's LO law follows the pin voltage: its gain falls 0.56 dB at -6 dBm of LO where the transistors
       stay within 0.01 dB
     - minor
     - The switching function acts on a limited LO
     - the model bench at -6 dBm
     - The switching function is driven by a limited LO (tanh of the pin voltage through the buffer's edge time).
       The largest gain difference over -6, 0 and +6 dBm of LO is 0.010, 0.007 and 0.015 dB, within the 0.2 dB of
       the model_lo_gain_error row (signoff run)
   * - R20
     - mixer_bias, lo_buffer and if_buffer are schematics, and the top level carries estimated loads between them
     - serious
     - Draw them with their matching, each in a configuration of kind analog
     - each cell's configuration
     - Open, for the next drawing step; rf_input is drawn and signed off on its own row (``signoff run
       signoff/rf_input.toml``)
   * - R21
     - The IQ pair's LO buffers would run about 9 dB under the level shown to work, behind the polyphase's loss
     - fatal
     - One more self-biased gain stage after the filter in each phase, its current in the supply row
     - the IQ bench at -6 dBm at every corner
     - One resistively loaded nfet pair a phase after the filter (not a self-biased stage, R32), its 1.2 mA and
       the bias divider in the supply row. At -6 dBm of LO the gain moves by 0.001, 0.001 and 0.006 dB and the
       rejection is 70.3, 62.8 and 50.7 dB at tt, ss_cold and ff_hot (signoff run signoff/iq_mixer.toml)
   * - R22
     - The buffers' input capacitance was counted in the polyphase's last C, and the RC corners taken as
       25 percent
     - serious
     - The buffers are a load, not part of the filter; corners budgeted at +31/-27 percent
     - image rejection at the three corners
     - The buffers' inputs load lo_iq's gain stages, not the filter; the filter's last stage sees the stages'
       gates as a load. Rejection without mismatch 75.4, 62.5 and 50.7 dB at tt, ss_cold and ff_hot; lo_iq's own
       quadrature error 0.04, -0.01 and 0.38 degrees on its extraction (signoff runs)
   * - R23
     - Two bias references add an I/Q gain error outside the budget (4 percent gives 0.14 dB)
     - serious
     - One ibias split by a common-centroid 1:1:1 mirror
     - the image rejection mismatch run
     - iq_bias holds the one reference, and both mixer_bias cells take their sinks' gate line from it through a
       new vbn port. Under mismatch the mixer_bias sinks give 0.016 dB of I/Q ratio at one sigma (design report,
       "Image-rejection budget")
   * - R24
     - 30-sample IIP2 and image rejection runs would not fit CI's time
     - serious
     - CI's mismatch runs sized to the time left, at least 16 samples; 64-sample runs as make targets
     - CI's time in each closing note
     - The iip2 rows take 16 samples, one deck of two transients each, about 55 s a sample extracted; 64 samples
       run in ``make iip2``. The IQ pair's mismatch rows take 16 samples of one transient of the pair, about 53 s
       each, and 64 samples run in ``make iq-mismatch``
   * - R25
     - IIP2 shares read as magnitudes near the floor are off by -10 to +4 dB and count the matched product in
       each share
     - serious
     - Each share is the complex difference of the 50 MHz phasor from the matched run's; floor 20 dB under the
       smallest share
     - the IIP2 budget table
     - ``make iip2-budget`` reports each share as a complex difference from the matched phasor, with the floor
       run beside it (design report, "IIP2 budget")
   * - R26
     - The IQ input match was overstated: about 6 dB of return loss with two RF pairs, not 20 dB
     - minor
     - The plan and the IQ datasheet state it
     - the IQ datasheet
     - Return loss with two RF pairs 8.7, 8.9 and 8.3 dB at tt, ss_cold and ff_hot (iq_input_match bench,
       ``make iq-datasheet``), in the datasheet
   * - R27
     - The LO buffers turn amplitude into phase (2 to 4.6 degrees per dB), so a limiter does not remove the
       polyphase's amplitude error
     - fatal
     - A three-stage polyphase with tied I and Q inputs, its loss made up after it
     - image rejection at the three corners and at -6 dBm
     - Three-stage polyphase with tied inputs, 200, 400 and 800 ohm; no limiter ahead of it. Quadrature error
       0.02, 0.08 and -0.34 degrees at tt, ss_cold and ff_hot without mismatch, image rejection at least 50.7 dB
       from -12 to +6 dBm of LO (``make iq-datasheet``, doc/iq_lo_power.png)
   * - R28
     - An IIP2 window from 40 ns reads the blockers' own start-up (7.5 uV at 50 MHz, +54.6 dBm) and not the
       circuit (0.12 uV from 80 ns)
     - serious
     - The iip2 bench waits at least 80 ns; a matched row at +70 dBm shows the floor
     - the iip2 rows
     - The bench reads the blockers from 80 to 120 ns; matched +79.69 dBm at tt (row at least +70), floor
       0.22 uV against 25 uV at +45 dBm
   * - R29
     - With resistance in the view the gain row failed at ff_hot: 5.42 dB, and 5.01 dB at ff_hot and 1.62 V,
       against 7.31 and 6.89 dB capacitance-only; rf_gm's gm fell from 11.58 to 8.97 mS at tt
     - fatal
     - rf_gm redrawn (design report, "Resistance of the drawn rf_gm"); ``make rc`` holds both views side by side
     - ``make rc``; a copy of each drawn cell's configuration with ``parasitics = "rc"``
     - The views differ by 0.13, 0.11 and 0.12 dB at tt, ff_hot and ff_hot with 1.62 V, 6.98 dB at the last
       (``make rc``). rf_gm alone costs 0.30 dB of gain at tt in Magic's view, 0.18 dB with Magic's two shown
       excesses taken out, over the 0.2 dB held for each cell, and is listed in signoff/pending

Review of the redrawn rf_gm and the order of the remaining steps
================================================================

The mixer with rf_input drawn and rf_gm redrawn was read again (netlists, layout pictures, the resistance
sections of the design report, the pending list, a clean clone's CI run, the crossings in both views), and the
changed order of the plan (the IIP2 budget and the IQ pair before the remaining leaves are drawn) was read by a
fresh reviewer by reading and hand calculation. R30 and R31 come from the first read, R32 to R36 from the second.
R32, R34 and R36 concern the IQ pair and stay open for it.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 26 16 18

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result today
   * - R30
     - ``make rc`` gave 0.13 dB between the views, while rf_gm alone cost 0.30 dB and lo_quad alone gained
       0.15 dB, so one cell's artifact could hide another's loss
     - serious
     - Trace lo_quad's share by shorting its resistors group by group in a copy of the run netlist; ``make rc``
       prints each drawn cell's share with the others capacitance-only beside the whole
     - ``make rc``, ``make rc-trace``
     - ``make rc`` prints each cell's share: rf_input +0.013, rf_gm -0.296 and lo_quad +0.194 dB at tt, the whole
       -0.070 dB. On the 48/0.15 quad the trace put lo_quad's +0.149 dB in Magic's dropped dummy junctions
       (+0.094) and twice-counted RC heads (+0.086); on the redrawn quad both are gone and its gate fingers, which
       Magic reads high, give +0.28 dB (design report, "Resistance of the drawn rf_gm"). rf_gm's share stays
       open
   * - R31
     - rf_input's return-loss bench carried the first rf_gm's 296 fF gate load, where the redrawn rf_gm adds about
       116 fF of gate wiring a net
     - minor
     - The stand-in is set from an AC run of the extracted rf_gm's gate input at 1.9 GHz
     - rf_input's row
     - The extracted rf_gm's gate input at 1.9 GHz (``benches/rf_gm_gate.sp``) gives 425 fF with 1982 ohm
       on g_p and 419 fF with 2534 ohm on g_n at tt. The row gives 11.31, 11.43 and 10.76 dB (``signoff run
       signoff/rf_input.toml``), at least 10
   * - R32
     - A self-biased inverter as the IQ pair's LO gain stage would turn its own mismatch into I/Q phase, near
       31 dB of image rejection at 3 sigma
     - fatal
     - Measure the LO path's own phase spread first, then a gain stage designed for matched gain, its I/Q gain
       sigma under 0.05 dB, and the polyphase sized against its real input capacitance
     - the IQ mismatch row and its budget line
     - The buffers' own line measured first: 0.34 degrees at one sigma a buffer at tt and 0.83 at ss_cold, 2.4
       times the plan's line. The gain stages' pairs, loads and tails give 0.007, 0.011 and 0.060 degrees and
       under 0.0001 dB; the buffers give 0.53 of the 0.55 degrees. The mismatch row reads 34.85 dB at 3 sigma of
       16 samples (32.15 dB over 64) against 35 dB and stays open in signoff/pending; the fix is in lo_buffer's
       matching, for the step that draws it
   * - R33
     - An IIP2 row on every sample is a draw (the amplitude is Rayleigh-distributed), and each drawn leaf redraws
       the samples
     - serious
     - Hold the input-referred IM2 at 3 sigma to the value that is +45 dBm, print the worst sample, aim the budget
       at a median of +54 dBm or more
     - the iip2 rows, ``make iip2``
     - Met on the redrawn quad: 201.7 ppm at 3 sigma over 16 samples (+48.9 dBm), worst sample +49.26 dBm,
       against 948.3 ppm before (signoff run). 64 samples: 214.0 ppm, median +59.7 dBm, none under +45 dBm
       (``make iip2``). The stretch row at +50 dBm is missed
   * - R34
     - The phase-critical LO nets of the IQ pair would be top-level estimates, never extracted
     - serious
     - The polyphase and both gain stages are one leaf, lo_iq, drawn as one mirrored cell
     - lo_iq's own row and the IQ rows
     - lo_iq is drawn as one cell and extracted in every IQ row; its row holds 0.04, -0.01 and 0.38 degrees, and
       Magic's resistance moves it by 0.085 degrees at tt (``make lo-iq-rc``). A route's asymmetry costs 0.2
       degrees per fF (``make iq-budget``)
   * - R35
     - The IIP2 and IQ runs would push CI past its 30 minutes
     - serious
     - Time each new bench on one corner before fixing its sample count, short benches for the faults, one
       configuration's time each in the closing note
     - CI's time
     - ``.ci/run`` on a clean clone takes 680 s on 8 cores: the mixer's rows 400 s and its two faults 211 s,
       the three drawn cells 7 to 14 s each. The model bench takes about 4.3 minutes a corner and an iip2 sample
       about 55 s on one core. With the IQ pair, ``.ci/run`` on a clean clone takes 1102 s on 8 cores: the IQ
       pair's rows 390 s and its fault 23 s, the mixer's rows 391 s and its faults 214 s, the four drawn cells
       4 to 10 s each. The IQ pair's fault runs the short iq_lo bench (about 22 s a corner)
   * - R36
     - Each mixer_bias has its own reference device, so the I/Q gain lines would be larger than budgeted
     - serious
     - Both paths' sinks set from one reference, RC widened if the budget needs it
     - the image-rejection budget beside its mismatch run
     - Both paths' sinks hang from iq_bias's one reference. The mixer_bias sinks give 0.016 dB and each path's
       own feed and cascode bias 0.039 dB of I/Q ratio at one sigma, the largest gain line (design report,
       "Image-rejection budget"); RC gives under 0.006 dB with the IF poles and is not widened

Findings from the first simulations
===================================

- The node table of the plan assumed about 0.5 V of Vgs for the RF pair and the quad. The kit's nfet_01v8 needs
  0.79 V (RF pair, body tied to source) and about 0.85 V (quad, with body effect) at tt. v_rfcm and v_lob come
  from replicas, so they moved up with the devices. The quad source then sits at 0.58 V on the plateau at tt and
  dips to 0.49 V in the LO crossings.
- The plan's gain budget split the RF current between RT and the quad with resistors only. At 1.9 GHz the
  capacitance at the RT and quad source nodes leaves 0.52 of the current for the quad, against 0.65 planned, so
  tt sits at 9.0 dB and not 10.2 dB.

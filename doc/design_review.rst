=============
Design review
=============

The plan went through one review round before design work, by reading and arithmetic only, against the specification. The
table keeps each fault that the review could show, its fix, and the run that covers it, with the result of that
run today. All results are from the schematic transistors (no layout is drawn yet). Runs are named by the
command that made them, and "signoff run" stands for ``signoff run signoff/mixer.toml``.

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
     - 9.04 dB tt, 11.02 dB ss_cold, 6.56 dB ff_hot (signoff run). Met, with 0.56 dB left at ff_hot. The
       perfect-switch estimate is 12.6 dB at tt (design report)
   * - R2
     - Quad source budgeted at its idle level, leaving 0.1 V of Vds at P1dB
     - serious
     - Source budgeted on the LO plateau, capacitive divider to 0.6 to 0.8 V pp at the gates
     - p1db bench (quad's least Vds), input_p1db row; op bench
     - P1dB -10.2 dBm, least quad Vds 0.60 V at the last level under 1 dB (signoff run). The gate high is
       1.43 V at tt and 1.47 V at ss_cold, above the plan's 1.4 V, because the switches need 0.85 V of Vgs
       (op bench; see the design report)
   * - R3
     - LO start lifts the quad gates to about 2.4 V at ff_hot
     - serious
     - The reduced gate swing of R2
     - startup bench, quad_terminal_voltage row (the project's own, at most 1.98 V)
     - 1.80 V tt, 1.66 V ss_cold, 1.979 V ff_hot (signoff run). Met, with under 1 mV left at ff_hot, where
       the quad drains sit at vdd while the quad is still off during the ramp
   * - R4
     - RF sink without compliance at ff_hot, its drain capacitance shunting RE
     - serious
     - v_rfcm from a replica that holds the RF sources near 0.5 V at every corner
     - op bench at three corners; mix bench at ss_cold and ff_hot
     - RF sink top 0.489, 0.477 and 0.499 V; RF pair Vds 0.72, 0.48 and 0.97 V at tt, ss_cold and ff_hot
       (``signoff sim signoff/mixer.toml op``)
   * - R5
     - Start-up judged on a state the silicon never has (equal LO phases, reference on at vdd = 0)
     - serious
     - vdd, the reference and the LO ramp together over 50 ns; settling judged on per-LO-period averages
     - startup bench, startup row
     - 151, 185 and 116 ns at tt, ss_cold and ff_hot against 1000 ns (signoff run)
   * - R6
     - The IIP3 run cannot resolve its tones in a 40 ns window
     - serious
     - 200 ns window for two-tone runs, the same grid in the measurement tests
     - pytest two-tone case with a known IM3; iip3 row
     - The pytest case passes. The model and its two-tone bench are not built yet, so the iip3 row is open
   * - R7
     - The model cannot see output-side compression or dead time, so IIP3 could pass on a model without them
     - serious
     - Fit G1, G3, a one-sided clip, Kc and Vsw with the LO switching; compare the model's P1dB at tt
     - model bench, model_agreement and iip3 rows; datasheet
     - Open: the model is not built yet
   * - R8
     - The offset row will run on the extracted core once it is drawn
     - minor
     - None: the extracted core keeps every device's mismatch and adds the layout's asymmetry
     - output_offset row
     - 9.4 mV at 3 sigma of 30 samples at tt, on the schematic (signoff run)
   * - R9
     - The model's offset is zero without mismatch
     - minor
     - Vos defaults to the systematic offset, and the datasheet gives the 3 sigma value
     - datasheet
     - Open: the model and the datasheet are not built yet

Findings from the first simulations
===================================

- The node table of the plan assumed about 0.5 V of Vgs for the RF pair and the quad. The kit's nfet_01v8 needs
  0.79 V (RF pair, body tied to source) and about 0.85 V (quad, with body effect) at tt. v_rfcm and v_lob come
  from replicas, so they moved up with the devices. The quad source then sits at 0.58 V on the plateau at tt and
  dips to 0.49 V in the LO crossings.
- The plan's gain budget split the RF current between RT and the quad with resistors only. At 1.9 GHz the
  capacitance at the RT and quad source nodes leaves 0.52 of the current for the quad, against 0.65 planned, so
  tt sits at 9.0 dB and not 10.2 dB.

# Folded down-conversion mixer for SKY130

A current-folded double-balanced active mixer for the receiver of a SKY130 wireless microcontroller. It takes a 1.9 GHz RF input from a 100 ohm differential source and a 0 dBm LO at 1.85 GHz, and gives a 50 MHz IF into 2 kohm differential. It runs from 1.62 to 1.98 V over -40 to 85 C.

The RF transconductor and the switching quad sit in two separate stacks joined by MIM coupling capacitors. The quad then carries only its own 0.6 mA per pair, and the voltage that a Gilbert stack would spend on the transconductor goes to the quad loads.

```
 rf_p/rf_n -- rf_input: 6 pF, 2 x 50R to v_rfcm -- rf_gm: M1/M2, 2RE, RT -- 4 pF CC --+-- lo_quad: M3..M6, RC, Ctune -- if_buffer: R, C, followers -- if_p/if_n
                                                          |                            |         ^ gates                          |                 (2 kohm diff)
                                                        sinks                        sinks       |                              sinks
 lo_p/lo_n -- lo_buffer: self-biased inverters, tapered chain, phase lock, capacitive divider to v_lob
 ibias ------ mixer_bias: cascode mirrors, v_rfcm and v_lob replicas ------------------> every sink and bias
```

| block | file | content |
|---|---|---|
| mixer_bias | ip/mixer_bias.spice | wide-swing cascode sinks (2 x 2.5 mA, 2 x 0.6 mA, 2 x 1 mA), replicas for v_rfcm and v_lob; the sinks' gate line vbn is a port, tied to ibias in the single mixer |
| rf_input | ip/rf_input.spice | input coupling (cap_mim_m3_1) and the 2 x 50 ohm termination (res_high_po) to v_rfcm |
| rf_gm | ip/rf_gm.spice | degenerated nfet_01v8 pair in isolated p-wells, 2RE and RT (res_high_po), CC |
| lo_quad | ip/lo_quad.spice | four nfet_01v8 switches, RC loads (res_high_po), IF tuning capacitors |
| lo_buffer | ip/lo_buffer.spice | AC-coupled self-biased inverters, tapered chain, cross-coupled phase lock, gate divider |
| if_buffer | ip/if_buffer.spice | second IF pole, nfet_01v8 source followers in isolated p-wells |
| top level | ip/folded_mixer.spice | connects the six blocks, with the routes between them and the isolated p-well junctions as capacitors |
| lo_iq | ip/lo_iq.spice | IQ pair only: LO coupling, three-stage RC polyphase filter, a resistively loaded nfet pair for each phase |
| iq_bias | ip/iq_bias.spice | IQ pair only: the one reference, whose gate line sets both paths' sinks, and the two gain stage tails |
| IQ top level | ip/iq_mixer.spice | one rf_input, two of each other block, lo_iq and iq_bias, with the routes between them |

rf_input, rf_gm and lo_quad are drawn with gdstk into `build/gds/`, one script a cell under `layout/` on a module of drawing primitives, and every bench of `signoff/mixer.toml` simulates them from their capacitance-only extraction. The other three blocks are simulated from their schematics. The drawn cells hold no generic-poly head in the signal path, since every low-value resistor is made of res_high_po stripes, whose kit model holds the heads.

A Verilog-A model, `model/folded_mixer.va`, stands for the whole mixer in system runs. It is fitted at each corner from block runs on the extracted core, and the sign-off compares its gain with the transistors'. `doc/datasheet.rst` gives the pins, the operating conditions, every row at the three corners, the model's parameters and the plots.

The IP has no logic, so nothing is synthesised, no reset test runs and there is no logic fault.

## Results

The figures below come from `signoff run signoff/mixer.toml` at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). "Extracted" means that rf_input, rf_gm and lo_quad are simulated from the capacitance-only extraction of their layout, the other blocks from their schematics. That view signs off. `make rc` runs the mix bench with the three cells extracted with Magic's resistance as well, outside CI, and gives 9.733, 7.438 and 7.063 dB at tt, ff_hot and ff_hot with 1.62 V, 0.07, 0.10 and 0.14 dB under the capacitance-only view; it prints each cell's share too, and rf_gm alone costs 0.30 dB while lo_quad alone gains 0.19 dB in that view (design report, "Resistance of the drawn rf_gm"). The offset is the mean plus 3 sigma of 30 mismatch samples at tt. The design report gives each row on the schematic beside the extracted figure, and the crossings of the ranges from `make crossings`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion gain (dB) | at least 6 | 9.80 | 11.49 | 7.53 | met, extracted |
| input P1dB (dBm) | at least -12 at tt | -10.55 | -11.38 | -9.62 | met, extracted (ss_cold and ff_hot a stretch row of the project's own) |
| sum-product rejection (dB) | at least 25 | 41.20 | 44.08 | 37.63 | met, extracted |
| output offset (mV) | at most 30 at tt | 5.6 | | | met, extracted; 4.5 on the schematic (`signoff sim signoff/mixer.toml offset --corner tt --schematic`) |
| supply current (mA) | at most 15 at tt | 11.41 | 11.07 | 11.91 | met, extracted |
| quad load drop (V) | at most 0.4 | 0.324 | 0.362 | 0.282 | met, extracted |
| LO bias loop phase margin (deg) | at least 45 | 89.3 | 86.0 | 93.3 | met, extracted |
| start-up settling (ns) | at most 1000 | 198 | 236 | 159 | met, extracted |
| quad terminal voltage at start-up (V) | at most 1.96 (project) | 1.759 | 1.596 | 1.941 | met, extracted |
| gain change at -6 dBm of LO (dB) | at most 0.5 (project) | 0.005 | 0.001 | 0.001 | met, extracted |
| quad and follower sink fall at P1dB (percent) | at most 5 (project) | 1.55, 0.50 | 1.40, 2.75 | 2.30, 0.47 | met, extracted |
| SSB noise figure, .noise estimate (dB) | at most 16 (stretch) | 16.69 | 15.91 | 17.79 | met at ss_cold, missed at tt and ff_hot, extracted |
| conversion gain, stretch (dB) | at least 9 at tt | 9.80 | | | met, extracted |
| IIP3 from the model (dBm) | at least -4 | -0.86 | -1.67 | 0.00 | met, model fitted on the extracted core |
| model against transistors, gain (dB) | within 1 | 0.005 | -0.003 | 0.013 | met, model less extracted |
| model against transistors, IIP3 (dB) | within 1 (project) | 0.040 | -0.021 | -0.045 | met, model less the whole transistor mixer's two-tone (-0.90, -1.65 and 0.05 dBm) |
| model against transistors, gain from -6 to +6 dBm of LO (dB) | at most 0.2 (project) | 0.010 | 0.007 | 0.015 | met, largest of the three LO levels |
| IIP2 of the matched circuit (dBm) | at least +70 at tt (project) | +79.69 | | | met, extracted; shows the bench's floor |
| IM2 under mismatch, mean plus 3 sigma of 16 samples (ppm at the pins) | at most 316.2 at tt (project, = +45 dBm) | 201.7 (+48.9 dBm) | | | met, extracted; the stretch at 177.8 ppm (+50 dBm) is missed |
| IIP2 of the worst of 16 samples (dBm) | at least +45 (project, stretch) | +49.26 | | | met, extracted |

`make iip2` runs 64 mismatch samples at tt outside CI: mean plus 3 sigma 214.0 ppm (+48.4 dBm), sample IIP2 mean +60.9 dBm and median +59.7 dBm, worst sample +47.7 dBm, none under +45 dBm (design report, "Second-order intercept", and `doc/iip2_histogram.png`).

The rows of the project's own at crossings, from the same run: gain 7.21 dB at ff_hot with 1.62 V, quad load drop 0.383 V at ss_cold with 85 C, quad terminal voltage 1.912 V at ff_hot with -40 C and 1.951 V at ss_cold with 1.98 V. The drawn cells, each with zero DRC errors and an LVS match: `signoff run signoff/rf_input.toml` gives 11.31, 11.43 and 10.76 dB of input return loss (at least 10) into the extracted rf_gm's gate load, `signoff run signoff/rf_gm.toml` 11.63, 12.20 and 10.59 mS (at least 9.4), and `signoff run signoff/lo_quad.toml` 287, 313 and 255 ohm (at least 251).

Four planted faults are patches under `tests/faults/`, each applied by `signoff run` to a copy: the quad sink mirror gates on the cascode line (caught by quad_load_drop), the route loads on the quad source nodes written in nF (caught by model_agreement), a missing via in rf_gm (caught by LVS in `signoff/rf_gm.toml`) and the IQ pair's Q LO buffer inputs crossed (caught by iq_lo_phase in `signoff/iq_mixer.toml`).

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

## IQ pair

The IQ pair puts two paths of the mixer on one RF input and drives their quads in quadrature, so that a receiver that combines the I and Q outputs as I + jQ keeps the 1.9 GHz tone and rejects the image at 1.8 GHz. lo_iq turns the LO into four phases with a three-stage RC polyphase filter and makes up the filter's loss with a matched nfet pair for each phase, ahead of each path's own LO buffer. iq_bias holds the one reference for both paths.

```
 rf_p/rf_n -- rf_input --+-- rf_gm -- lo_quad (I) -- if_buffer -- if_i_p/if_i_n
                         +-- rf_gm -- lo_quad (Q) -- if_buffer -- if_q_p/if_q_n
 lo_p/lo_n -- lo_iq: polyphase, gain stages --+-- lo_buffer (I) -- quad (I) gates
                                               +-- lo_buffer (Q) -- quad (Q) gates
 ibias ------ iq_bias: reference and tails ------ gate line to mixer_bias (I) and (Q)
```

rf_input, rf_gm, lo_quad and lo_iq are drawn and simulated from their capacitance-only extraction in `signoff/iq_mixer.toml`; mixer_bias, lo_buffer, if_buffer and iq_bias are schematics. lo_iq has its own configuration, `signoff/lo_iq.toml`, whose row holds its I/Q phase error at 1.85 GHz into the LO buffers. Every row of the pair is the project's own. The figures come from `signoff run signoff/iq_mixer.toml` (extracted) unless said otherwise.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| gain of each path, I / Q (dB) | at least 6 | 9.24 / 9.24 | 10.97 / 10.97 | 6.92 / 6.92 | met, extracted |
| image rejection without mismatch (dB) | at least 40 | 75.4 | 62.5 | 50.7 | met, extracted |
| image rejection under mismatch, mean less 3 sigma of 16 samples (dB) | at least 35 at tt | 34.85 | | | missed, extracted; worst sample 40.70 dB; in `signoff/pending` |
| image rejection at -6 dBm of LO (dB) | at least 35 | 70.3 | 62.8 | 50.7 | met, extracted |
| gain change at -6 dBm of LO (dB) | at most 0.5 | 0.001 | 0.001 | 0.006 | met, extracted |
| image tone against the formula (dB) | within 1 on 4 samples at tt | -1.12 to +0.07 | | | missed at one sample, extracted; in `signoff/pending` |
| quad-gate quadrature error (deg) | within 1 | -0.01 | -0.08 | 0.33 | met, extracted |
| spread of the I/Q offset difference (mV) | at least 0.5 at tt | 3.14 | | | met, extracted; each path draws its own mismatch |
| supply current (mA) | at most 25 at tt | 24.73 | 23.92 | 26.00 | met, extracted |
| start-up settling (ns) | at most 1000 | 177 | 224 | 131 | met, extracted |
| quad terminal voltage at start-up (V) | at most 1.96 | 1.633 | 1.690 | 1.709 | met, extracted; 1.724 V at ff_hot with -40 C, 1.904 V at ss_cold with 1.98 V |
| lo_iq I/Q phase error on its own (deg) | within 1 | 0.042 | -0.012 | 0.378 | met, `signoff run signoff/lo_iq.toml` |

`make iq-mismatch` runs 64 samples at tt: 32.15 dB at the mean less 3 sigma, median 48.4 dB, worst 40.35 dB, none under 35 dB (`doc/iq_histogram.png`). The LO buffers' own mismatch sets nearly all of the quadrature error (design report, "Image-rejection budget"). The input return loss with two RF pairs is 8.7, 8.9 and 8.3 dB at tt, ss_cold and ff_hot (`make iq-datasheet`).

## Tools

- `signoff`, the project's sign-off command, must be installed. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.
- ngspice 45 and the sky130A PDK under `$PDK_ROOT`.
- OpenVAF, which `make model` runs to compile the Verilog-A model into `build/model/`.
- Magic, Netgen and KLayout, which `signoff` runs for DRC, LVS and extraction of the drawn cells.
- Python 3.11 with numpy, matplotlib, pytest, gdstk and pillow, which `make setup` installs into `build/venv` from `requirements.txt`.

## Use

Run the main job, the conversion bench at tt, and print its figures:

```
make mix
```

Pass the tests, as CI does (set-up, gm/ID tables, layout, pytest, then `signoff run` on each configuration in `signoff/`):

```
make check
```

`.ci/run` installs the system packages it needs and then calls `make check` (1102 s on 8 cores on a clean clone). `make gmid` alone writes the gm/ID tables to `build/gmid/` and redraws `doc/gmid.png`. `make layout` draws the four cells and redraws `doc/layout.png`. `make rc` runs the mix bench at tt, ff_hot and ff_hot with 1.62 V with each drawn cell alone in Magic's resistance view (the others capacitance-only) and with all of them, beside the capacitance-only view, and prints each cell's share and the whole into `build/rc/summary.txt` (about 25 minutes on 2 cores); it fails when a share or the whole exceeds 0.2 dB or the last case falls under 6.5 dB with resistance. `make rc-trace` then shorts lo_quad's resistors group by group in a copy of that run's netlist and prints the gain of each copy (about 6 minutes on 2 cores). `make iip2` runs the iip2 bench with 64 mismatch samples at tt and draws `doc/iip2_histogram.png` (about 18 minutes on 3 cores). `make iip2-budget` runs the IIP2 budget on the extracted core and then on the schematic, each beside a 16-sample mismatch run, into `build/iip2_budget/` (about 50 minutes on 3 cores). `make crossings` runs the short benches at the eight crossings of the supply, temperature and process ranges outside CI (about 10 minutes on 8 cores) and writes `build/crossings/summary.txt`. `make two-tone` runs the two-tone of the whole transistor mixer at tt (about 3 minutes). `make datasheet` runs the p1db bench and an LO power sweep of the mix bench at tt, ss_cold and ff_hot, the model and two-tone benches at tt, into `build/datasheet/` (about 30 minutes on 2 cores), and draws the datasheet plots under `doc/` with `doc/plots.py`. Rows missed inside its runs, as the gain rows at the lowest LO levels or a row of one corner judged at all three, do not stop it, while a run that is missing or did not print a figure that a plot needs makes `doc/plots.py` fail. `make iq-mismatch` runs the IQ pair's iq_mix bench with 64 mismatch samples at tt and draws `doc/iq_histogram.png` (about 12 minutes on 6 cores). `make iq-budget` runs the image-rejection budget beside a 16-sample run (about 40 minutes on 3 cores). `make iq-datasheet` runs the IQ pair's LO power sweep at the three corners and its input return loss, and draws `doc/iq_lo_power.png` (about 5 minutes on 6 cores). `make lo-iq-rc` runs lo_iq's own bench at tt with Magic's resistance beside the capacitance-only view. `make structures` draws small test cells of heads, gate fingers and a source region, extracts them with Magic's resistance extraction and prints each pin's resistance beside a hand count (design report, "Resistance extraction").

## Layout of the repository

| path | content |
|---|---|
| ip/ | the six blocks and the top level, lo_iq, iq_bias and the IQ top level, hand-written SPICE |
| benches/ | ngspice decks: mix, p1db, lo_margin, lo_zin, offset, startup, lo_loop, lo_drive, noise, op, budget, two_tone, iip2, and rf_input_match, rf_gm_gm, rf_gm_gate, lo_quad_conv and lo_iq_phase for the drawn cells; iq_mix, iq_lo_margin, iq_image, iq_lo, iq_startup and iq_input_match on iq_fixture.spice for the IQ pair, and lo_line for one LO buffer under mismatch; mixer_fixture.spice holds the supply, LO, DUT and load shared by the mixer decks; `model/` holds the model bench (`bench.py`, a command bench) with its block fixture and decks; `iip2_budget/` the IIP2 budget run; `iq_budget/` the image-rejection budget run; `rc_trace.py` makes the shorted copies of `make rc-trace` |
| model/ | `folded_mixer.va`, the behavioural model |
| measure/ | tone power by FFT, P1dB and intercept fits, the model's fits, settling, the post-processing of each bench, the IIP2 product (`post_iip2.py`), the IQ phasors and image rejection (`post_iq.py`), and the table of the extraction views cell by cell (`views.py`) |
| tests/ | pytest cases for measure/, the IIP2 budget and rc_trace; `tests/faults/` holds the planted faults, patches that `signoff run` applies to a copy |
| layout/ | `primitives.py` holds the drawing primitives; `rf_input.py`, `rf_gm.py`, `lo_quad.py` and `lo_iq.py` draw one cell each; `plot.py` draws `doc/layout.png` from the GDS; `structures.py`, `networks.py` and `structures.toml` make and read the resistance test cells |
| gmid/ | gm/ID table generator, lookup and plot (`doc/gmid.png` is generated by `gmid/plot.py`) |
| signoff/ | `mixer.toml` with the locked `mixer.limits.toml`, `iq_mixer.toml` for the IQ pair, `rf_input.toml`, `rf_gm.toml`, `lo_quad.toml` and `lo_iq.toml` for the drawn cells, each with its own limits, `crossings/` (the crossing corners and their runner), and `pending` |
| doc/ | datasheet, design report, design review, design faults, `gmid.png`, `layout.png`, `plots.py` with the datasheet plots it draws, `iip2_histogram.py` with the histogram of `make iip2`, `iq_histogram.py` with that of `make iq-mismatch` and `iq_lo_power.py` with the plot of `make iq-datasheet` |

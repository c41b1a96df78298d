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
| mixer_bias | ip/mixer_bias.spice | wide-swing cascode sinks (2 x 2.5 mA, 2 x 0.6 mA, 2 x 1 mA), replicas for v_rfcm and v_lob |
| rf_input | ip/rf_input.spice | input coupling (cap_mim_m3_1) and the 2 x 50 ohm termination (res_high_po) to v_rfcm |
| rf_gm | ip/rf_gm.spice | degenerated nfet_01v8 pair in isolated p-wells, 2RE and RT (res_high_po), CC |
| lo_quad | ip/lo_quad.spice | four nfet_01v8 switches, RC loads (res_high_po), IF tuning capacitors |
| lo_buffer | ip/lo_buffer.spice | AC-coupled self-biased inverters, tapered chain, cross-coupled phase lock, gate divider |
| if_buffer | ip/if_buffer.spice | second IF pole, nfet_01v8 source followers in isolated p-wells |
| top level | ip/folded_mixer.spice | connects the six blocks, with the routes between them and the isolated p-well junctions as capacitors |

rf_input, rf_gm and lo_quad are drawn with gdstk into `build/gds/`, one script a cell under `layout/` on a module of drawing primitives, and every bench of `signoff/mixer.toml` simulates them from their capacitance-only extraction. The other three blocks are simulated from their schematics. The drawn cells hold no generic-poly head in the signal path, since every low-value resistor is made of res_high_po stripes, whose kit model holds the heads.

A Verilog-A model, `model/folded_mixer.va`, stands for the whole mixer in system runs. It is fitted at each corner from block runs on the extracted core, and the sign-off compares its gain with the transistors'. `doc/datasheet.rst` gives the pins, the operating conditions, every row at the three corners, the model's parameters and the plots.

The IP has no logic, so nothing is synthesised, no reset test runs and there is no logic fault.

## Results

The figures below come from `signoff run signoff/mixer.toml` at tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C) and ff_hot (ff, 1.98 V, 85 C, low R and C). "Extracted" means that rf_input, rf_gm and lo_quad are simulated from the capacitance-only extraction of their layout, the other blocks from their schematics. That view signs off. `make rc` runs the mix bench with the three cells extracted with Magic's resistance as well, outside CI, and gives 9.629, 7.413 and 6.979 dB at tt, ff_hot and ff_hot with 1.62 V, 0.13, 0.11 and 0.12 dB under the capacitance-only view (design report, "Resistance of the drawn rf_gm", where rf_gm alone costs 0.30 dB in that view). The offset is the mean plus 3 sigma of 30 mismatch samples at tt. The design report gives each row on the schematic beside the extracted figure, and the crossings of the ranges from `make crossings`.

| row | limit | tt | ss_cold | ff_hot | source |
|---|---|---|---|---|---|
| conversion gain (dB) | at least 6 | 9.76 | 11.45 | 7.52 | met, extracted |
| input P1dB (dBm) | at least -12 at tt | -10.91 | -11.94 | -9.97 | met, extracted (ss_cold and ff_hot a stretch row of the project's own) |
| sum-product rejection (dB) | at least 25 | 40.05 | 43.17 | 36.37 | met, extracted |
| output offset (mV) | at most 30 at tt | 12.7 | | | met, extracted; 11.3 on the schematic (`signoff sim signoff/mixer.toml offset --corner tt --schematic`) |
| supply current (mA) | at most 15 at tt | 10.92 | 10.61 | 11.41 | met, extracted |
| quad load drop (V) | at most 0.4 | 0.324 | 0.362 | 0.284 | met, extracted |
| LO bias loop phase margin (deg) | at least 45 | 89.3 | 86.0 | 93.3 | met, extracted |
| start-up settling (ns) | at most 1000 | 198 | 236 | 159 | met, extracted |
| quad terminal voltage at start-up (V) | at most 1.96 (project) | 1.736 | 1.588 | 1.896 | met, extracted |
| gain change at -6 dBm of LO (dB) | at most 0.5 (project) | 0.008 | 0.007 | 0.003 | met, extracted |
| quad and follower sink fall at P1dB (percent) | at most 5 (project) | 1.73, 0.50 | 1.57, 2.62 | 2.57, 0.48 | met, extracted |
| SSB noise figure, .noise estimate (dB) | at most 16 (stretch) | 15.99 | 15.40 | 16.87 | met at tt and ss_cold, missed at ff_hot, extracted |
| conversion gain, stretch (dB) | at least 9 at tt | 9.76 | | | met, extracted |
| IIP3 from the model (dBm) | at least -4 | 1.80 | 2.17 | 1.09 | met, model fitted on the extracted core; the whole transistor mixer gives -1.34 at tt (`make datasheet`, two_tone run) |
| model against transistors (dB) | within 1 | -0.008 | -0.014 | 0.001 | met, model less extracted |

The rows of the project's own at crossings, from the same run: gain 7.10 dB at ff_hot with 1.62 V, quad load drop 0.381 V at ss_cold with 85 C, quad terminal voltage 1.873 V at ff_hot with -40 C and 1.952 V at ss_cold with 1.98 V. P1dB is about 0.8 dB lower than before rf_input was drawn, because the termination is now simulated at its full 50 ohm (the generic-poly body alone was 38.5 ohm), so the same available power puts more voltage on the pins. The drawn cells, each with zero DRC errors and an LVS match: `signoff run signoff/rf_input.toml` gives 12.47, 12.59 and 11.77 dB of input return loss (at least 10), `signoff run signoff/rf_gm.toml` 11.63, 12.20 and 10.59 mS (at least 9.4), and `signoff run signoff/lo_quad.toml` 301, 327 and 270 ohm (at least 251).

Three planted faults are patches under `tests/faults/`, each applied by `signoff run` to a copy: the quad sink mirror gates on the cascode line (caught by quad_load_drop), the route loads on the quad source nodes written in nF (caught by model_agreement) and a missing via in rf_gm (caught by LVS in `signoff/rf_gm.toml`).

Open items, with their reasons, are listed in `signoff/pending`, which CI prints.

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

`.ci/run` installs the system packages it needs and then calls `make check`. `make gmid` alone writes the gm/ID tables to `build/gmid/` and redraws `doc/gmid.png`. `make layout` draws the three cells and redraws `doc/layout.png`. `make rc` runs the mix bench at tt, ff_hot and ff_hot with 1.62 V in both extraction views and prints them side by side into `build/rc/summary.txt` (about 10 minutes on 4 cores); it fails when they differ by more than 0.2 dB or the last case falls under 6.5 dB with resistance. `make crossings` runs the short benches at the eight crossings of the supply, temperature and process ranges outside CI (about 10 minutes on 8 cores) and writes `build/crossings/summary.txt`. `make two-tone` runs the two-tone of the whole transistor mixer at tt (about 3 minutes). `make datasheet` runs the p1db bench and an LO power sweep of the mix bench at tt, ss_cold and ff_hot, the model and two-tone benches at tt, into `build/datasheet/` (about 30 minutes on 2 cores), and draws the datasheet plots under `doc/` with `doc/plots.py`. Rows missed inside its runs, as the gain rows at the lowest LO levels or a row of one corner judged at all three, do not stop it, while a run that is missing or did not print a figure that a plot needs makes `doc/plots.py` fail. `make structures` draws small test cells of heads, gate fingers and a source region, extracts them with Magic's resistance extraction and prints each pin's resistance beside a hand count (design report, "Resistance extraction").

## Layout of the repository

| path | content |
|---|---|
| ip/ | the six blocks and the top level, hand-written SPICE |
| benches/ | ngspice decks: mix, p1db, lo_margin, lo_zin, offset, startup, lo_loop, lo_drive, noise, op, budget, two_tone, and rf_input_match, rf_gm_gm and lo_quad_conv for the drawn cells; mixer_fixture.spice holds the supply, LO, DUT and load shared by the mixer decks; `model/` holds the model bench (`bench.py`, a command bench) with its block fixture and decks |
| model/ | `folded_mixer.va`, the behavioural model |
| measure/ | tone power by FFT, P1dB and intercept fits, the model's fits, settling, the post-processing of each bench, and the table of both extraction views (`views.py`) |
| tests/ | pytest cases for measure/; `tests/faults/` holds the planted faults, patches that `signoff run` applies to a copy |
| layout/ | `primitives.py` holds the drawing primitives; `rf_input.py`, `rf_gm.py` and `lo_quad.py` draw one cell each; `plot.py` draws `doc/layout.png` from the GDS; `structures.py`, `networks.py` and `structures.toml` make and read the resistance test cells |
| gmid/ | gm/ID table generator, lookup and plot (`doc/gmid.png` is generated by `gmid/plot.py`) |
| signoff/ | `mixer.toml` with the locked `mixer.limits.toml`, `rf_input.toml`, `rf_gm.toml` and `lo_quad.toml` for the drawn cells with their own limits, `crossings/` (the crossing corners and their runner), and `pending` |
| doc/ | datasheet, design report, design review, design faults, `gmid.png`, `layout.png`, and `plots.py` with the datasheet plots it draws |

# abbot-settle

abbot-settle sizes the readout path of a 3T pixel on SKY130 and proves the result on a laid-out block, the readout slice. The slice holds eight columns, each with a test pixel (photodiode, reset, native source follower and row select) and a long-channel column bias source, mirrored from one diode-connected reference at the left edge. Below the columns an 8:1 transmission-gate mux, each channel with a half-size dummy pair and an enable inverter, sits inside a closed p+ tap ring tied to VSS, and a 1 pF MIM sample capacitor on OUT sits below the mux.

The tool reads a specification (specs/readout_slice.yaml, whose keys, checks and number forms such as `2e-6` and `1.3u` are given in doc/specification.rst), writes the design file that holds every size and the operating point, fits the devices in ngspice, sizes the mux from those fits, and writes the schematic netlist and the Magic layout. The limits come from signoff/readout_slice.limits.toml, a locked copy that the tool reads and never restates.

## Commands

| Job | Command |
|---|---|
| Main job: design file, fits, mux sizing, netlist and GDS from the default specification | `make slice` |
| Tests: the main job, then pytest on its fits, the dummy check, the guard-ring rule, the whole sign-off run, and the study and datasheet that read it | `make test` |

Both commands do all set-up on a fresh machine of the project's kind: they install the Python dependencies (PyYAML, Jinja2, NumPy, SciPy, Matplotlib, pytest) from PyPI. `.ci/run` also installs make and patch from Debian where they are missing, runs `make test` and prints signoff/pending.

The stages can be run alone once the package is installed with `pip install -e .`; make runs them from src/ without installing it.

| Stage | Command | Writes |
|---|---|---|
| size | `abbot-settle size [SPEC] [--workers N]` | build/design/readout_slice.json, after the search and the final fit at the chosen sizes (build/fit/point, build/fit/CORNER.json); prints each choice with its reason and every row's predicted figure and margin at every corner |
| mux | `abbot-settle mux` | the mux switches and dummies, with their figures, in build/design/readout_slice.json |
| check | `abbot-settle check` | exits non-zero when the design is predicted to miss a row |
| netlist | `abbot-settle netlist` | build/netlist/readout_slice.spice, build/netlist/readout_slice.param.spice |
| layout | `abbot-settle layout` | build/layout/readout_slice.tcl, build/gds/readout_slice.gds |
| fit | `abbot-settle fit --grid [--spec SPEC]`, then `abbot-settle fit [--workers N] [--corner NAME]` at the design's sizes | build/fit/grid/CORNER.json and mismatch.json; build/fit/CORNER.json, build/fit/results.rst |
| views | `abbot-settle views` | build/views/readout_slice.sym, readout_slice.v and readout_slice.lef, never the committed copies in views/ |
| guard-ring | `$PYTHON_EXE rules/guard_ring.py GDS` (`make guard-ring`) | prints one line per finding and exits non-zero on any, or on a missing or unreadable GDS |
| dummies | `python3 -m abbot_settle.dummies GDS` (`make dummies`) | build/dummies/readout_slice.spice; exits non-zero on a dummy that is missing or on the wrong phase |
| predict | `abbot-settle predict [--corner NAME]` | prints the predicted settling, settling at half the bias and read noise at each corner, with their parts |
| datasheet | `abbot-settle datasheet [--signoff-run FOLDER]` (`make datasheet`) | doc/datasheet.rst and doc/datasheet/*.png from a whole signoff run of the GDS and netlist just built; then pytest's tests marked signoff_run, which read that run |
| study | `abbot-settle study [--signoff-run FOLDER]` | build/study/settling_vs_bias.png, energy_vs_bias.png, swing_vs_bias.png, settling_vs_bias_sky130.png |
| bench-predict | `make bench-predict` | prints the time of one settling prediction against one extracted transient at tt, after `make test` |
| bench-size | `make bench-size` | times the whole flow from the specification to signoff's verdict and prints each stage's share |

## Sizing

`abbot-settle size` chooses the native follower, the row select, the long-channel column bias (the reference takes its size) and IBIAS from the specification, and from them the maximum pixel level (vpix_max) and VRST. It searches a grid of 8 follower, 10 row select and 6 bias sizes at 5 bias currents, fitted at every corner by `abbot-settle fit --grid` in 16 ngspice runs, and predicts swing, bias current with 3 sigma of mirror mismatch, settling and channel-switch settling at every corner. Among the designs that meet every binding row with the specification's margin (5%) it takes the least pixel area, then the largest least margin, and it writes for each choice what the other grid values predict, so the row that bound it is named. vpix_max is the highest pixel level where the gain holds 90% of its peak at the worst corner, and VRST lies above it by the reset step predicted for the reset device and pixel capacitance. The benches that hold RST high put the pixel at vpix_max, and the reset bench and the top of the swing reset to VRST and let RST fall. The chosen design is then fitted at its own sizes, noise included, and the design file holds every row's predicted figure and margin at every corner. A size or IBIAS pinned in the specification is kept; where no design meets every row, the best is still written with its misses and `abbot-settle check` exits non-zero. doc/sizing.rst gives the grid, the models and the rules.

On the default specification the search chooses a 0.42/0.5 um follower, a 0.42/0.15 um row select, 3/4 um bias devices and IBIAS 1.2 uA, with vpix_max 0.815 V and VRST 0.92 V (the size stage of `.ci/run` at commit 532d913). Its pixel devices take 0.273 um2 of gate area against 1.15 um2 in the first, pinned design. Swing binds: the search predicts 0.667 V at ss 85 C, 11% over the limit, and the other rows keep wider margins (settling 1083 ns, noise 238 uV and channel switch 1325 ns at ss 85 C, worst column 1.294 uA with 3 sigma of mismatch, in the same run). No design on the grid reaches a least margin above 11.6%, the mux stage's own on-resistance margin at ss 85 C, and of the rows the search predicts the best reaches 13.8% (bias_current at sf, with a 4/0.9 um follower). In `.ci/run` at commit 532d913 signoff met every row of the specification on the extracted slice: swing 0.667 to 0.726 V, settling 654 to 1140 ns, noise 179 to 254 uV, channel switch 1125 to 1393 ns, worst column 1.206 to 1.220 uA at the corners and 1.288 uA over 40 mismatch samples, and the run ended `SIGNOFF PASS`. The first design is kept as tests/cases/pinned_first_cells.yaml, for which the search predicts 0.538 to 0.558 V of swing with VRST pinned at 0.7 V, a miss at every corner, where the extracted slice read 0.542 to 0.561 V (`.ci/run` at 8161c3d).

## Tools the project needs

The machine provides Magic, netgen, ngspice, KLayout and the SKY130 kit under `$PDK_ROOT`, and the sign-off command `signoff`. The project does not install or change them. PDK_ROOT must be set to the folder that holds the sky130A kit, and the tool stops with an error when it is unset.

`signoff run signoff/readout_slice.toml` is the project's sign-off: DRC in KLayout and Magic, LVS with Magic and netgen, extraction, the specification's rows over the five corners and 40 mismatch samples, and the planted faults. Only a run whose last line is `SIGNOFF PASS` is signed off. A run that ends `SIGNOFF OPEN` has failed items, all listed in signoff/pending with their reasons.

## Layout

The columns sit at a pitch of 10 um, so the slice is 80 um wide. Devices come from Magic's SKY130 generators; wires, vias, substrate taps and the guard ring are painted by the tool's Tcl. Rails run across the slice on metal3, the column lines on metal2. VSS is the only substrate tie. Each mux channel sits under its column inside the tap ring, with its pfets in one n-well tied to VDD, and the channels meet on a metal3 OUT bus that runs down to the top plate of the sample capacitor. Magic's device generators clamp a size they cannot draw and only warn, so the layout stage reads Magic's log and fails on any such warning, naming the device.

signoff's LVS keeps every dummy, a device whose source and drain are both on OUT, and compares its gate, body, model and size with the schematic netlist, so it passes a dummy that the netlist stage itself writes wrong. `make dummies` holds the layout to the rule alone: it extracts the GDS flat with Magic, apart from signoff, so that it also runs on a layout that fails LVS, and checks, for every channel, the switch pair between COL[k] and OUT, the enable inverter, and the two dummies on OUT, each on the phase opposite to its own switch, with its body on its rail and half its switch's width within 1%.

The guard-ring rule, rules/guard_ring.py, runs with KLayout's Python module (`$PYTHON_EXE`, `make guard-ring`) on the GDS alone. It takes the mux region as the width of the cell from the top of the sample capacitor's capm to the top of the mux n-well, which holds the slice's only pfets, and finds every transistor there (poly over diffusion) as a mux device: the switches, dummies and enable inverters, 48 on the slice. It passes only when one closed ring of p+ tap (tap under p+ implant, outside any n-well) has all of them inside its hole, and when the ring's net, traced through the contacts and metals above it, carries the VSS port label and no other. Tap pieces that touch or overlap form one ring, so a space of a single grid step opens it, and the rule then prints where the outline is open and how wide. Its tests (tests/test_guard_ring.py) write their own small GDS cases into tests/cases/guard_ring/: a closed ring, a missing ring, an n+ ring, a top side open by 0.005 um and by 1 um, two pieces that abut and two that overlap by 0.005 um, a device one grid step inside the ring's inner edge and one step over it, a device beyond the ring, two rings that share the devices (in both orders), a ring labelled VDD, unlabelled, or on VSS and VDD together, a layout without capm or n-well, and a garbled and a missing file. The GDS cases are not committed, since the tests write them afresh.

## Views

`abbot-settle views` (part of `make slice`) writes the block's views under build/views/ from the design file and the GDS, and the committed copies in views/ are what a chip team places. signoff's [[rebuilt]] entries compare each committed view with the one just built, so a committed view that differs from a fresh build fails CI, and after a change that moves a view the new one is copied into views/ and committed. Each view says in its first line that `abbot-settle views` wrote it.

| View | File | Made by |
|---|---|---|
| Symbol | views/readout_slice.sym | the tool, for xschem, from the port table, with the pins in the order of the netlist's subcircuit and each pin's direction |
| Verilog | views/readout_slice.v | the tool: a behavioural model of the mux select, where OUT follows the one enabled COL, holds when no enable is high, and is x when two or more are |
| LEF | views/readout_slice.lef | Magic, from the GDS, with `lef write -hide`: every port a pin on its metal with its direction and use, the rest obstruction |
| Datasheet | doc/datasheet.rst | `abbot-settle datasheet`, after a whole signoff run, from its report |

The symbol's test (tests/test_symbol.py) opens it with the machine's xschem in batch mode, netlists one instance, and compares the pins, their order and directions with the subcircuit and the port table. The Verilog model's test (tests/test_verilog_model.py) runs the transistor-level mux of the schematic netlist in one ngspice run at tt, 27 C, for every enable pattern of one channel and of two, with each column driven at its own level over three sets of levels, and decides which column reaches OUT (within 2 mV of one column in all three sets, otherwise x), and holds after the enable falls. It runs the model in Icarus Verilog on the same patterns and fails on any difference. The planted tests/faults/verilog_swapped_enable.patch, which swaps the enables of channels 2 and 5 in the generator, must make it fail on exactly those two patterns. The LEF's pins are held to the port table when it is written, and signoff's lef check judges it against the layout.

`abbot-settle datasheet` (`make datasheet`, which `make test` runs after signoff) writes doc/datasheet.rst and its figures in doc/datasheet/ from the whole signoff run in build/signoff/readout_slice: its report.json, spec/table.md and spec/values.csv. It names the run, its verdict and the commit of the tree, and gives the ports, the device sizes, the operating point, every row's figure at every corner with its margin and the tool's predicted figure beside it, a histogram of the samples of each mismatch row with its limit drawn in, the settling against bias current on SKY130, predicted and from the run's predict bench, the predicted energy of one read against bias current (the charge that the follower draws from VDD until OUT settles, times VDD), and the predicted swing against bias current, on each corner's chain table with the column source's fitted curve scaled with IBIAS, beside the run's swing row. At the design bias that swing curve lies within 2.2% of the extracted swing row at every corner (sf the farthest, `.ci/run` at 9165f2e), which a test marked signoff_run holds to 3% on each run. It refuses, and writes nothing, when the run was not whole (a check left out, or a verdict of PARTIAL or ERROR), when report.json's sha256 of the GDS or the schematic netlist differs from the files just built, and when a file of the run is missing or does not parse. Magic stamps each GDS it writes with the time, so a run made before the last `make slice` is always refused. The committed datasheet is the one that `.ci/run` made at the commit it names.

## Faults

Each planted fault is a patch in tests/faults/ that signoff applies to a copy of the project before `make stages` rebuilds it.

| Fault | Patch touches | Must fail |
|---|---|---|
| bias_reference_3ua | specification: IBIAS pinned at 3 uA, where the tool predicts a worst column of 3.12 to 3.15 uA | spec:bias_current |
| row_select_shrunk | specification: row select pinned at W 0.42 um, L 5.6 um, where the tool predicts 3030 ns at ss 85 C | spec:settling |
| column_line_open | layout generator: column 3 cut between bias and row select | lvs |
| poly_spacing_cut | layout generator: the row select of column 5 moved 4.05 um up, its gate contact poly 0.15 um from the follower's | drc |
| mux_inputs_shorted | layout generator: COL[2] and COL[3] joined on metal3 where they enter the mux | lvs |
| dummy_gate_wrong_phase | layout generator: the nfet dummy of channel 4 gated by EN[4], its switch's own phase | `make dummies` |
| guard_ring_missing | layout generator: the mux guard ring left out, with its contacts and metal1 | `make guard-ring` |

## Mux and benches

`abbot-settle mux` chooses the switch widths from the mux fits, at least gate area among the pairs that meet the on-resistance and pedestal rows with a design margin at every corner, and reports the feedback factor and input-referred noise of the next release's shared column buffer (Analysis of Front-end Multiplexing for Column Parallel Image Sensors, Table 2). Its pedestal estimate follows one channel through the inject bench's 1 ns EN edge, with ENB from the enable inverter's fitted transfer curve and the charge that the switches still pass shared with the column. On the schematic slice at tt it has the sign of a second ngspice run and lay within a factor of 1.35 of it at commit 6cf24cb (tests/test_mux_hand.py, doc/mux.rst). doc/mux.rst gives the model, the margins, the hand checks and why the extracted slice reads the other sign. On the default specification it chooses a 1.26 um nfet and a 2 um pfet with half-size dummies.

The benches run on signoff's extracted slice. benches/transfer.sp reads the column bias current, the swing at OUT through each channel (its top where a reset to VRST leaves the pixel once RST falls, over the part where the gain stays at least 90% of its peak), the gain spread over the swing and each channel's on-resistance every 50 mV across it. benches/inject.sp reads the step on OUT when EN falls, for all eight channels at three levels in one transient. benches/settle.sp reads the settling at OUT through each channel from a precharged-low column with RST held high, against the settled level from the operating point of the same circuit, and the channel switch from channel 0 at the top of the swing to channel 7 at the bottom. benches/noise.sp integrates the noise at OUT from 1 Hz to 10 GHz through each channel and refers it to VRST through the gain at 1 Hz. Every bench that holds RST high puts the pixel at vpix_max. The predict bench (benches/predict.py, a command bench) runs the tool's prediction for the corner beside a simulation of channel 0 with the same stimulus, at the design bias and at half of it, and lets the pixel float once to print its drift. A deck that reads several windows of one analysis starts each measured value below any level the circuit can reach, since a `meas` that fails leaves its old value, counts the windows it read and prints no figure from them unless it read all of them. A mismatch sample of transfer, which only the bias current rows read, stops once it has printed ibias_ua. In `.ci/run` at commit 50831f2 the worst on-resistance was 3.83 kOhm (ss 85 C) against 5 kOhm, the worst pedestal 0.250 mV over 40 mismatch samples and 0.167 mV over the corners against 1 mV, and the swing 0.667 to 0.726 V against 0.6 V.

## Prediction

`abbot-settle predict` integrates the column and OUT quasi-statically from the fitted chain-current table, with the follower's tail law below three times the bias current, into the capacitances of the design file, the mux fit and the layout generator's own wiring, and sums the fitted thermal and flicker noise of every device in the path through the small-signal network of the settled column. It reads no extracted netlist, so it runs before the layout exists. The same prediction can be called from Python (`abbot_settle.predict.predict(design_path, corners=[NAME])`), and doc/model.rst shows one call with its output. A point outside the fitted chain table or the tail law's window is refused, never extrapolated.

On SKY130 a lower column bias settles more slowly, at every corner. In `signoff run signoff/readout_slice.toml` of `.ci/run` at commit 50831f2 the extracted slice takes 1.50 to 1.52 times as long at half the design bias (row bias_trend), and the prediction says 1.48 to 1.54; the prediction lands 2.9% to 6.2% early on settling and 6.6% to 7.4% low on noise (rows settling_prediction and noise_prediction, at most 25%). `abbot-settle study` prints the predicted curve from 0.5 to 1.5 uA at every corner beside those simulated points, and the floating-pixel case, where OUT drifts by -0.16 to -0.70 mV/us once RST is released.

## Device fits

`abbot-settle fit --grid` (or `make fit`) sweeps the sizing search's grid and the mux nfet and pfet on a grid of widths at L 0.35 um, and `abbot-settle fit`, which the size stage runs at the sizes it chooses, sweeps the follower, row select, reset, bias source and reference of the design file, in ngspice at the five corners of the limits file, in parallel, one ngspice process and one thread per worker. Each law is fitted over the region where it holds: the follower's tail law (slope factor n and specific current, exponential in weak inversion) from Ib / 3 to 3 Ib, its power law (Kn, vT0, eta, gamma) over strong inversion up to the start of settling, and lambda_f and lambda_i as lines over the window of Vds where they hold. It writes build/fit/CORNER.json, with a record of the model files, decks, sweeps and sizes it was made from that any later stage checks, and build/fit/results.rst, the table that doc/fits.rst quotes from its copy doc/fit_results.rst. It prints each refusal and the number of ngspice runs it made, and exits non-zero when a fit that a later stage reads is refused, a device at the design's sizes or the mux. A refused grid point is printed and left out of the sizing search. One size is refused today, listed in signoff/pending and explained in doc/fits.rst: the grid's 0.42/0.9 um follower, which lies beyond moderate inversion at Ib. At the settled point the follower's lambda_f is undefined (Id has no I0 (1 + lambda Vds) form there), and the drain is held at VDD in the Id against Vgs sweeps so that its effect is counted once. `make slice` runs both fits, and the tests read what it left in build/fit rather than fitting again, so `make test` makes the slice before pytest. The results table names the commit it was made at, and pytest compares it with doc/fit_results.rst in all but that.

## Readout model

`abbot-settle study` evaluates the closed forms of Analysis of APS Readout Circuit Delay (section 2) for the paper's 0.35 um example and integrates the same KCL equations beside them. The paper prints no parameter values for that example, so the study uses assumed ones: VDD 3.3 V, Kn 50 uA/V^2, vT0 0.6 V with no body effect, the pixel at 2.3 V, the column starting at 0 V, C_T 1 pF and 10 bits. It prints settling time, energy and swing for bias currents from 0.1 to 1.9 uA in 0.1 uA steps and writes the three plots (the paper's Figures 2 to 4) to build/study/. For these values a lower bias settles more slowly. In the output of `abbot-settle study`, settling rises from 0.310 us at 1.9 uA to 1.043 us at 0.1 uA (3.36 times), in the closed form and the integration alike, which disagrees with the claim of section 2 that lower bias gives shorter settling. The energy does fall with the bias, by 16.0% over the same range against the paper's 20%. doc/model.rst is the model's reference manual, with each derivation and the differences from the printed equations.

Design review
=============

This table follows every finding of the design reviews of the readout slice
into the project. Each row gives the case that fails, how much it matters, the
fix taken (or why there is none), the test or run that covers it, and where that
cover stands. Findings 1 to 10 come from the review of the plan, which was made
on schematic-level ngspice decks with an ideal 2 pF column and a 1 pF sample
capacitor and no extraction. Findings 11 and 12 come from a second review, which
found its cases by reading the design, finding 15 from the review of the second
plan, findings 16 to 20 from the third review, made after the mux landing, the
nine rows after them from the review of the sizing search, and the last row from
issue 31.

The slice as built contains the eight test pixels, the eight column bias sources,
the diode-connected bias reference, the 8:1 mux inside its tap ring and the
1 pF sample capacitor, all laid out by the tool's Magic Tcl. Signoff's drc, lvs
and pex pass on it. On the extracted slice, benches/transfer.sp measures the
bias current, swing, gain spread and on-resistance rows at OUT,
benches/inject.sp the two pedestal rows, benches/settle.sp the settling and
channel-switch rows, benches/noise.sp the noise row, benches/reset.sp and
benches/pixel_node.sp the reset step and the pixel node that it lands on, and
the predict bench holds the tool's prediction against the extracted slice. A row marked open names the part that will cover it, and that part is
not built yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - No plain transmission gate at L 0.35 um meets both the on-resistance and
       the pedestal rows. At the bottom of the swing the pfet has no channel,
       so nothing cancels the charge of the nfet.
     - blocks spec
     - Each channel gets a half-size dummy pair on OUT, gated by the opposite
       phase of its enable and sized with the switch against both rows. The
       nfet is at least 0.84 um wide because no dummy model exists under
       0.42 um.
     - Inject bench at the top, middle and bottom of the swing (pedestal,
       pedestal_corners). Dummy test on signoff's extracted netlist, widened by
       finding 12.
     - Holds. The mux stage chose a 1.26/2 um switch pair with 0.63/1 um
       dummies from the fits (doc/mux.rst). On the extracted slice, in
       ``.ci/run`` at 8161c3d, the worst pedestal over 40 mismatch samples at
       tt is 0.255 mV (sample 38, channel 4, top level) and over the five
       corners 0.168 mV (ff -40 C, channel 4, bottom level). The worst
       on-resistance is 3.67 kOhm (ss 85 C, channel 7, OUT at 0.80 V). The
       dummy test passes on all eight channels. The pedestal estimate now
       follows the EN and ENB edges and has the sign of a schematic run of
       one channel with its inverter at tt (tests/test_mux_hand.py). The
       extracted slice reads the other sign, from wiring that couples ENB
       more than EN to OUT (doc/mux.rst, Results).
   * - 2
     - Once RST is released the photodiode node leaks 1 to 6 pA and OUT
       drifts by up to 0.9 mV/us, so a settling figure taken with the pixel
       floating follows the length of the bench window.
     - blocks spec
     - The settle and predict benches hold RST high with VRST at the maximum
       pixel level and read v(inf) 6 us after the SEL edge. The floating case
       is printed beside them with its drift.
     - Settle bench (settling). The predict bench's floating-pixel run,
       printed by ``abbot-settle study``.
     - Covered. benches/settle.sp holds RST high and takes v(inf) from the
       operating point of the same circuit. In ``signoff run`` at 343e372
       the worst of eight channels settles in 394 to 659 ns (ff -40 C to
       ss 85 C). With RST released 10 ns before SEL rises, the predict bench
       reads OUT drifting by -0.12 to -0.65 mV/us, and settling against the
       level 6 us after the edge reads 3.2 to 5.4 us at the same corners.
   * - 3
     - A noise model with thermal noise only and no reference device reads 16%
       to 42% low, because flicker carries half or more of the output noise
       power. A separate kT/C term would count the mux noise a second time.
     - blocks noise_prediction
     - A thermal factor and a flicker coefficient are fitted per device and
       corner from .noise at the operating point, with the reset and reference
       devices included. The model integrates over the bench's band and adds
       no kT/C term of its own.
     - noise_prediction at every corner. Unit test of the mux-only integral
       against kT/C on 1 pF worked by hand.
     - Covered. The noise bench reads 114 to 154 uV and the prediction lands
       14% to 15% low at every corner (343e372, doc/model.rst). The
       devices alone agree with the model (98.3 against 99.5 uV at OUT at
       tt, from ngspice's breakdown by generator on the extracted netlist of
       ``.ci/run`` at 926ffe4), and the rest is the
       thermal noise of the extracted wiring resistance in series with the
       sample capacitor, which the model leaves out. The mux-only integral
       equals kT/C on 1 pF times its thermal factor to 1%
       (tests/test_predict.py).
   * - 4
     - The fits were to be taken at sizes that the size stage had not yet
       chosen, while the native device's threshold and current per square
       change strongly with W and L.
     - wrong figure
     - A grid fit over both native L bins and a range of widths serves the
       search. A final fit is then made at the chosen sizes and stored with
       them, and a prediction for any other sizes is refused.
     - Test that alters one size in a design file and expects the refusal.
       The prediction rows.
     - Covered. The search reads the grid of doc/sizing.rst and refuses a
       size or current between its points (tests/test_search.py). The size
       stage then fits the chosen sizes, and each fit file records the sizes,
       model files, decks and sweeps it was made from, so that
       ``abbot_settle.fit.load`` refuses one made at other sizes
       (tests/test_fit_engine.py, tests/test_predict.py).
   * - 5
     - Near 1.2 uA the follower is in weak inversion, where a power-law fit
       gives gm/Id of 30.8/V against 22.5/V simulated at tt and puts settling
       20% early.
     - risk to settling_prediction
     - A fit is accepted only when gm/Id at the bias current is within 5%. The
       prediction integrates the tabulated chain current, and the closed forms
       are reported beside it.
     - settling_prediction. Fit test with a case just past the gm/Id limit.
     - Covered. The prediction integrates the chain table above 3 Ib and the
       tail law below it, and settles 3.7% to 4.9% early against the
       extracted slice at every corner (343e372, doc/model.rst). A hand
       estimate of the exponential tail from the fitted gm and the total
       capacitance gives 506 ns against the model's 508 ns at tt
       (tests/test_predict.py holds it to 15%).
   * - 6
     - A maximum pixel level set where the row select leaves triode is too
       high. At ss 85 C and 0.95 V the gain from VRST to OUT drops to 0.29 and
       the noise rises to 376 uV.
     - blocks noise, swing
     - The maximum pixel level is the highest at which the incremental gain
       is at least 95% of its peak at every corner. W and L of the row select
       are sizing variables.
     - Transfer bench (swing) and noise bench at the chosen level, at every
       corner.
     - Covered. The size stage sets vpix_max at the highest level where the
       gain holds 90% of its peak at the worst corner (the swing row's own
       criterion, not the 95% of the plan): 0.815 V for the searched design,
       bound at ss 85 C. The noise bench reads 179 to 254 uV there and the
       swing 0.667 to 0.726 V (``.ci/run`` at 50831f2).
   * - 7
     - The row select settles in 3 us only with L near 4 um, which the plan
       did not let the tool choose. A pinned size that the tool then refused
       would make the fault's build fail, and signoff counts that as no catch.
     - CI fails
     - W and L of the row select can be pinned. A pinned design that is
       predicted to miss is still written with its misses, and only
       ``abbot-settle check`` fails on it. row_select_shrunk pins the size
       predicted to settle in 3 us. bias_reference_3ua raises IBIAS to 3 uA.
     - Fault entries row_select_shrunk and bias_reference_3ua. Test that the
       predicted 3 us holds within 5% for the pinned size.
     - Covered. bias_reference_3ua pins IBIAS at 3 uA, where the size
       stage predicts a worst column of 3.12 to 3.15 uA, and
       row_select_shrunk pins the row select at W 0.42 um and L 5.6 um,
       where it predicts 3030 ns at ss 85 C. Where the follower's
       strong-inversion law is refused the fit now keeps its tail law, so a
       3 us length is predicted. Both specifications are searched and
       written with their misses, and signoff's faults check catches them on
       spec:bias_current (3.00 to 3.02 uA) and spec:settling (3364 ns at
       ss 85 C, 1721 to 2566 ns elsewhere, so the prediction reads 7% to 10%
       low there, abbot-settle:miss:long_row_select_prediction) in
       ``.ci/run`` at 50831f2. tests/test_predict.py
       runs the size stage on the patched specification and holds the stated
       figures to 1%.
   * - 8
     - When the mux moves from a channel at 0.9 V to one at 0.225 V, the
       follower cannot sink current and only the bias current discharges the
       sample capacitor (1196 ns at 1.2 uA, ss 85 C). A lower bias makes this
       worse, and the specified case never exercises it.
     - risk
     - Stretch row settling_channel_switch at every corner. The bias search
       keeps this case under 2 us.
     - Second case of the settle bench (settling_channel_switch).
     - Covered. The search predicts the switch at every corner and holds it
       under 2 us with the margin (1080 to 1348 ns predicted for the searched
       design). The settle bench reads 1125 to 1393 ns (``.ci/run`` at 50831f2).
   * - 9
     - With IBIAS at 1.5 uA, channel-length modulation at the top of the
       swing and mirror mismatch carry the worst column past the 1.5 uA limit
       (1.652 uA over 40 samples with 2/4 um devices).
     - wrong figure
     - IBIAS is 1.30 uA, for which the size stage estimates the worst column
       at 1.41 uA with lambda and 3 sigma of mismatch (see the notes).
     - bias_current and bias_current_mismatch on the extracted slice. Unit
       test of the size stage's estimate just past the limit
       (tests/test_size.py).
     - Covered. The search takes the column current from the fitted mirror
       curve at the top of the swing and adds 3 sigma of the mirror spread
       fitted from 100 pairs of each bias size at the typical corner's
       mismatch models. For the searched 3/4 um devices at 1.2 uA it
       predicts 1.279 to 1.294 uA, and the extracted slice reads 1.206 to 1.220 uA at the corners and 1.288 uA at the worst of 40 samples
       (``.ci/run`` at 50831f2). A bias current just past the margin is a miss in
       tests/test_search.py.
   * - 10
     - The native follower's threshold of about -0.25 V holds the column at
       0.18 to 0.30 V with the pixel at 0 V, so a narrow row select at ss 85 C
       leaves less than 0.6 V of swing.
     - risk
     - The transfer bench sweeps the pixel from 0 V to the maximum pixel level
       and never forward-biases the photodiode. The search keeps the row
       select wide enough for the swing row with margin.
     - swing at every corner.
     - Covered. The search predicts the swing from a pixel at 0 V, where the
       bias source's own curve holds it, and keeps the least pixel area that
       meets it with the margin. For the first design (VRST 0.7 V) it
       predicts 0.538 V at sf against 0.542 V extracted (.ci/run at 8161c3d,
       tests/test_search.py).

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 11
     - When RST falls, the overlap and channel charge of the reset device pull
       a pixel node of a few fF down by tens of mV. A real read then tops out
       below the level that the benches show with RST held high (25 to 50 mV
       by the reviewer's estimate).
     - wrong figure (swing)
     - The tool is to set the operating VRST above the maximum pixel level by
       the extracted reset step, and the swing row is to take its top from
       the level reached after RST falls.
     - Reset bench (stretch row reset_step).
     - Holds, and is larger than estimated. The pixel wire no longer runs
       under the RST rail, which cut the step from 79.8 to 62.0 mV at tt
       (runs named in the notes). In ``signoff run
       signoff/readout_slice.toml`` on this layout the column falls by 54.6
       to 70.7 mV over the five corners (62.0 mV at tt, 58.6 mV at ss 85 C).
       The size stage now sets VRST above vpix_max by the reset step that it
       predicts from a transient of the pixel at every corner (61 to 105 mV
       for the searched design), and a test holds that step to 10% against
       benches/reset.sp on the schematic slice at tt. The reset bench reads a
       column step of 40 to 65 mV, less than predicted since the extracted wiring adds to the pixel capacitance, so the pixel lands above vpix_max on the extracted slice (``.ci/run`` at 50831f2).
   * - 12
     - A dummy with its gate on the wrong net passes LVS, which drops shorted
       dummies, as well as the dummy count and a pedestal run on one channel.
     - risk (pedestal)
     - Both pedestal rows take the worst of all eight channels. The dummy test
       checks the gate, source, drain and body nets of every extracted dummy
       as well as their count.
     - pedestal, pedestal_corners and the dummy test.
     - Holds. benches/inject.sp takes the worst of all 24 edges, eight
       channels at three levels, and the worst lies on channel 4 in both
       pedestal rows, not on channel 0. ``make dummies`` extracts the GDS
       flat with Magic and checks every dummy's source, drain, gate and
       body. The fault dummy_gate_wrong_phase gates the nfet dummy of
       channel 4 from EN[4], and the check fails on it naming that channel.
       LVS reports that fault as well (EN[4] gains an nfet_01v8_lvt gate).
       signoff's LVS keeps every dummy and compares its gate, body, model
       and size with the schematic netlist (see the notes), so what only the
       dummy check sees is a dummy that the netlist stage writes wrong in
       the same way as the layout.

Review of the second plan
-------------------------

These rows are findings 11 to 15 of the review of the second plan, numbered as
there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 11
     - Once sizes are searched, a patch that pins IBIAS at 3 uA or the row
       select at its 3 us size has no design that meets every row. A size
       stage that then wrote no design file would crash the fault's build,
       which signoff counts as no catch.
     - CI fails
     - The best design is always written with its predicted misses, and only
       ``abbot-settle check`` fails. Both patches are remade against the new
       specification with their predicted figures in their first lines.
     - The fault entries bias_reference_3ua and row_select_shrunk.
     - Covered. Both builds write a design and both faults are caught
       (``.ci/run`` at 50831f2). tests/test_search.py keeps the nearest miss on a grid where
       no design meets the margin.
   * - 12
     - The first grid held the follower alone, so every row select or bias
       candidate would be refused, and the row select sets the top of the
       swing.
     - blocks sizing
     - The grid holds every row select and bias size the search may choose,
       a chain table for each follower and row select pair, and lambda_i and
       mismatch for each bias size. The prediction accepts grid points only.
     - The search's tests and its closing figures.
     - Covered. doc/sizing.rst names the grid: 8 follower, 10 row select and
       6 bias sizes at 5 bias currents, 16 ngspice runs, 146 s on 2 cores
       (``.ci/run`` at 50831f2). A size or current between points is refused
       (tests/test_search.py).
   * - 13
     - A views stage that writes into views/ makes a [[rebuilt]] entry
       compare a file with itself, and a datasheet made inside
       ``make slice`` always precedes the signoff run that it must read.
     - CI fails
     - ``abbot-settle views`` writes the symbol, Verilog and LEF under
       build/views/ only, and signoff's [[rebuilt]] entries compare them with
       the committed views/. The datasheet is its own step after signoff in
       ``make test``, and refuses a run whose input hashes for the GDS or the
       netlist differ from the files just built, or that was not whole.
     - signoff's rebuilt check, and tests/test_datasheet.py with runs of other
       inputs and a run that was not whole.
     - Covered. In ``.ci/run`` at 379848c the rebuilt check passed on the
       three views and ``make datasheet`` wrote doc/datasheet.rst from that
       run's report. tests/test_datasheet.py refuses a run whose GDS or
       netlist hash differs, one that left a check out or ended PARTIAL or
       ERROR, and missing or garbled report files.
   * - 14
     - Once VRST lies above the maximum pixel level by the reset step, a bench
       that holds RST high with the pixel at VRST measures noise, settling
       and bias current 70 mV above that level, where the gain is under 90%
       of its peak.
     - wrong figure
     - The design file carries vpix_max and vrst. Benches that hold RST high
       use vpix_max, and the reset bench and the top of the swing use vrst.
     - A test of the level each bench uses, and the swing and noise rows.
     - Covered. tests/test_benches.py reads the level each deck gives the
       VRST source and runs each bench on a stub slice with the two levels
       far apart, where a deck with the levels swapped fails.
   * - 15
     - Forty samples of eight channels at three levels, and the five
       corners, are 1,080 inject transients if each edge is a run, far past
       CI's 60 minutes on 2 cores.
     - CI fails
     - One inject transient per corner or sample carries all 24 EN edges,
       the levels stepped upward so that the follower moves the column,
       which makes 45 inject runs. The extracted slice is simulated with
       KLU, and the inject transient with a 20 ns step ceiling.
     - The CI time of each landing.
     - Holds. See the note on run time below.

Third review
------------

These rows are findings 16 to 20 of the third review, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 16
     - The fault row_select_shrunk pins the row select near W 0.42 um and
       L 4 um. If the prediction refused every size between grid points,
       that pinned specification would get no design file and the fault
       would fail in its build rather than at spec:settling.
     - CI fails
     - The grid-point rule binds the search's candidates only. A pinned size
       is predicted from the final fit made at its own size.
     - The fault row_select_shrunk caught at spec:settling after the sizing
       search (issues 11 and 12), and a test that predicts an off-grid
       pinned row select.
     - Covered. A pinned value is searched at the nearest grid point and
       predicted from fits at its own value (tests/test_search.py,
       tests/test_predict.py). The fault is caught at spec:settling (``.ci/run`` at 50831f2).
   * - 17
     - A failed ``meas`` keeps its previous value, so a transient that stops
       short reports the worst of the windows it reached and exits 0. The
       inject deck printed 0.54 mV on a stub whose figure is 1.08 mV.
     - wrong figure
     - Every deck that reads several windows of one analysis starts each
       measured value below any level the circuit can reach, counts the
       windows it read and prints no figure from them unless all were read.
     - tests/test_benches.py: test_inject_cut_short_prints_no_pedestal and
       test_transfer_cut_short_prints_no_figure_from_the_pixel_levels;
       tests/test_settle_benches.py: test_settle_cut_short_prints_no_figure,
       test_noise_with_a_channel_not_read_prints_no_figure and
       test_predict_deck_cut_short_gives_no_settling. Each is a stub run with
       a shortened analysis or a failed window.
     - Holds for inject, transfer, settle, noise and the predict bench's
       deck, whose stub cases print no figure (20 of 24 edges, 0 of 8 pixel
       levels, 6 of 8 channels settled, 7 of 8 channels of noise, and
       neither bias case settled).
   * - 18
     - The settle, noise and predict benches, the sizing grid and a pitch
       variant would bring CI on 2 cores to about 80 minutes.
     - CI fails
     - Today's content is brought to at most 15 minutes on 2 cores by
       removing repeated work: the fit runs once, in ``make slice``, and a
       mismatch sample of transfer stops at the bias current, the only
       figure that a sampled row reads. Each issue states its runs and
       minutes in the budget table below, and the total stays under
       45 minutes.
     - The 2-core time of every closing note, and the budget table.
     - Holds for today's content (budget table): 13 min 36 s on 2 cores at
       e303ffd with the settle, noise and predict benches, one transient
       a corner reading the eight channels in turn, and the fault
       row_select_shrunk. The grid of the search and the pitch variant are
       not built.
   * - 19
     - A narrower pitch variant builds another LEF and symbol. Its
       [[rebuilt]] entries fail against the default's committed views, or
       judge the default's views if they do not reach its build folder.
     - CI fails
     - Each variant has its own committed views and build folder, both
       named through the same [vars] entry.
     - signoff's rebuilt check passing on both variants (issues 13 and 14).
     - Open for the variant. The default's symbol, Verilog and LEF are
       committed in views/ and built in build/views/, and the rebuilt check
       judges them (``.ci/run`` at 379848c). No variant is built.
   * - 20
     - A device folded to fit a narrower pitch has fingers of W/nf, which may
       fall in another model bin, and the native device does not scale, so
       a fit of the unfolded device predicts another device.
     - wrong figure
     - The fit, the design file and the netlist carry the number of
       fingers, and a folded device is fitted as drawn.
     - The fit-size check refusing a design whose fingers differ from its
       fit (issue 14).
     - Open. No device is folded today. The netlist and the fit decks write
       nf=1 and the fit's size record holds W and L only.

Review of the search landing
----------------------------

These rows are the nine repairs of the review of the sizing search, numbered as there.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - A margin of 0.15 or 0.3 in a copy of the default specification gave no
       design file: the search took a 4/0.9 um follower that its own
       integration had refused, the confirming fit refused it at ff -40 C,
       the search's reasons were never printed, and numpy printed an
       overflow warning from model/settle.py.
     - CI fails
     - The search integrates in exact rank order, so a refused candidate ranks
       after every predicted one. A candidate that its own fits refuse gives
       way to the next in rank order, up to four, each refusal printed. The
       reasons are printed before the confirming fits, a tail-law check that
       failed on rounding where the follower is off was mended, and the
       channel switch's guess is held inside the table's range.
     - tests/test_size.py: test_raised_margin_gives_the_nearest_design_with_its_misses
       on tests/cases/margin_0.15.yaml and margin_0.3.yaml,
       test_refused_winner_gives_way_to_the_next_in_rank_order and
       test_every_candidate_refused_leaves_no_design; tests/test_search.py:
       test_a_candidate_refused_on_integration_gives_way.
     - Covered. ``abbot-settle size`` at 532d913 writes a design file for
       both margins and ``abbot-settle check`` exits 1. At 0.15 it takes a
       4/0.9 um follower and a 0.42/0.15 um row select, which miss
       bias_current at every corner and mux_ron at ss 85 C. At 0.3 it takes
       a 4/0.9 um follower and a 1/0.25 um row select, which also miss
       mux_ron at sf and have no noise at fs, where the final fit refuses
       the reset device's white level (0.194 in ln S against 0.1).
   * - 2
     - The 1/0.9 and 2/0.9 um followers were refused ("no settled level with
       the pixel at 0 V") and the 4/0.9 um follower as in finding 1, so no
       L 0.9 um follower took part at the chosen bias.
     - wrong figure
     - The channel switch takes the column source's fitted Id against Vds below
       its lambda window, so a column that settles with the source in triode
       is predicted. The 0.42/0.9 um follower stays refused by its tail law
       and keeps its own row of signoff/pending.
     - tests/test_search.py: test_switch_into_triode_against_two_nodes,
       test_switch_without_the_triode_curve_is_refused and
       test_source_current_takes_the_curve_below_the_knee_only.
     - Covered. The search predicts 1/0.9, 2/0.9 and 4/0.9 um and reports each
       as meeting every row with a larger pixel.
   * - 3
     - A VRST above one corner's reset table was read at the table's last
       pixel level with no error, and that level set the top of the
       predicted swing and the reset step.
     - wrong figure
     - Such a VRST is refused, naming the corner that needs it and the table's end.
     - tests/test_search.py: test_vrst_past_a_corner_reset_table_is_refused,
       with the corner that needs the higher VRST first and last, and a
       table that reaches it.
     - Covered.
   * - 4
     - The noise hand check had no hand figure for the row select or the
       reset device and held the total to a partial sum within 20%, so a
       doubled reset part passed.
     - wrong figure
     - Every part has its own closed-form figure, held within 5%, and the total
       is held to the sum of all hand parts within 2%.
     - tests/test_predict.py: test_noise_at_tt_against_a_hand_sum.
     - Covered. Doubling or halving any of the six parts inside the model fails
       the test on that part.
   * - 5
     - The predict bench's half-bias ratio and floating-pixel drift were never
       held to a known value, so halving turned into doubling, or the drift's
       sign flipped and scaled by 1e6, passed every test.
     - wrong figure
     - The bench's deck runs on a stub whose settling goes as 1 / IBIAS and whose
       pixel leaks 5 nA from 2 pF once RST falls.
     - tests/test_settle_benches.py: test_predict_deck_halves_the_bias_of_a_stub
       (ratio 2 within 1%), test_predict_deck_reads_the_drift_of_a_leaking_pixel
       (-2.5 mV/us within 1%) and test_predict_prints_the_stub_figures_for_signoff.
     - Covered. Both changes fail the tests.
   * - 6
     - A corner refused by the prediction in the confirming fits lost its
       reason, so the design file kept only "noise: not predicted at every
       corner" and that corner's half-bias ratio was silently absent.
     - wrong figure
     - The reason is kept in the design file's notes and printed by the size report.
     - tests/test_size.py: test_refused_corner_keeps_its_reason.
     - Covered.
   * - 7
     - Among designs of equal pixel area the larger least margin ranks first,
       but no test held it, and reversing the sign passed.
     - wrong figure
     - None needed in the code; the case is tested.
     - tests/test_search.py: test_equal_pixels_rank_by_the_larger_least_margin and
       test_smaller_pixel_ranks_before_a_larger_margin, each in both orders.
     - Covered.
   * - 8
     - The search did not state the largest least margin that a design on the
       grid reaches, nor the least gain error of a design that meets, so a
       user could not tell how far the margin may be raised.
     - missing figure
     - The size report and design file give both, with their designs, and the
       mux stage's own least margin beside them, which caps what any
       candidate reaches. The row gain_error_repeatability was measured
       again on today's design.
     - tests/test_search.py: test_largest_least_margin_on_the_grid_by_hand,
       test_least_gain_error_of_a_design_that_meets_by_hand and
       test_no_gain_error_where_no_design_meets; the size stage of
       ``.ci/run``.
     - Covered. doc/sizing.rst gives the figures. The mux stage holds its rows to
       targets of its own rather than to the specification's margin, so no
       margin above the mux's 11.6% (mux_ron at ss 85 C) can be met.
   * - 9
     - The figures of the README's sizing section named the run at 50831f2,
       while later commits changed how the operating point is found.
     - wrong text
     - Every quoted figure names the run that made it.
     - The README and doc/sizing.rst.
     - Covered for the figures changed here.

Issue 31
--------

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 26 18 16

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - 1
     - The datasheet named no precharge before a read; the reset_step row
       named the wrong reset level.
     - wrong text
     - The Operation text states the precharge a read needs; the row names
       VRST.
     - doc/datasheet.rst, signoff/readout_slice.toml.
     - Covered.

Budget
------

``.ci/run`` on a clean clone with an empty HOME, pinned to 2 cores with
``taskset -c 0,1``, took 25 min 47 s at commit 379848c of the guard-ring rule
and the views. It took 24 min 14 s at 9165f2e, before the datasheet drew the
swing against bias, while a second ``.ci/run`` ran on the other cores, 21 min 8 s
at 532d913 of the repairs after the search landing, 21 min 18 s at 50831f2
and 13 min 36 s at e303ffd before the sizing search. Each stage's time on 2
cores is taken from the run named in its row, whose output was stamped with the
time of each line. The time per run
of a bench is the span between the times of its deck and its log in that run's
folders, two runs at a time on the two cores, and a bench's share of the spec
check is about half the sum of its runs.

.. list-table::
   :header-rows: 1

   * - Stage
     - Runs
     - Time per run
     - Time on 2 cores
     - Commit
   * - install (``make install``)
     - none
     -
     - 2 s
     - 379848c
   * - ``make slice``: grid fit
     - 16 ngspice (grid, parts and mux decks a corner, one mismatch deck)
     -
     - 149 s
     - 379848c
   * - ``make slice``: size (search, one-point grid and final fit at the
       chosen sizes), mux, netlist, layout, views
     - 16 ngspice, 2 Magic
     -
     - 108 s for size, 7 s for the rest
     - 379848c
   * - pytest
     - 1660 tests, 1 of them a strict xfail; the datasheet's two tests of
       the signoff run are left to ``make datasheet``
     -
     - 296 s
     - 379848c
   * - ``make dummies`` and ``make guard-ring``
     - 1 Magic, 1 KLayout
     -
     - 3 s
     - 379848c
   * - signoff lef, rebuilt, drc, lvs, pex
     - KLayout, Magic, netgen
     -
     - 6 s
     - 379848c
   * - spec: transfer at the corners and its mismatch samples
     - 5 and 40
     - 24 to 30 s and under 1 s
     - 80 s
     - 50831f2
   * - spec: inject at the corners and its mismatch samples
     - 45
     - 6 to 9 s
     - 155 s
     - 50831f2
   * - spec: reset and pixel_node
     - 5 and 5
     - 4 to 5 s and 3 to 4 s
     - 20 s
     - 50831f2
   * - spec: settle, eight channels and the switch in one run a corner
     - 5
     - 23 to 28 s
     - 63 s
     - 50831f2
   * - spec: noise, eight channels in one run a corner
     - 5
     - 5 to 6 s
     - 14 s
     - 50831f2
   * - spec: predict (prediction, two transients, noise and the floating
       pixel in one ngspice run a corner)
     - 5
     - about 22 s
     - 55 s
     - 50831f2
   * - spec check in all
     - 115
     -
     - 424 s
     - 379848c
   * - faults: seven builds (each searching the grid again, the two
       specification faults also fitting their pinned sizes), five transfer
       and five settle runs, drc, lvs, extraction, and the dummy and
       guard-ring commands
     - 7 entries
     -
     - 542 s
     - 379848c
   * - ``abbot-settle study``
     - none
     -
     - 4 s
     - 379848c
   * - ``make datasheet``, with the two tests that read the signoff run
     - none
     -
     - 11 s
     - 379848c
   * - total
     -
     -
     - 1547 s, 25 min 47 s
     - 379848c

The sizing search adds the grid fit (148 s), the search and the fit at the
chosen sizes (93 s, against a 62 s fit of the design before), about 70 s of
pytest, most of it the test that runs the size stage on the row_select_shrunk
specification, and 258 s of faults, since every fault build searches the grid
again and the two specification faults fit their own sizes. This leaves
23 min 42 s of the 45 minutes for the rest of release one. The repairs after
the search landing add 59 s of pytest, which now runs the search at the two
raised margins (tests/test_size.py), and the size stage took 85 s against 93 s;
at 532d913 that leaves 23 min 52 s. The guard-ring rule and the views add a
seventh fault build, guard_ring_missing, which takes the faults from 471 s to
542 s, 11 s of datasheet, 2 s of views, and about 40 s of pytest (the rule's GDS
cases, the symbol's xschem runs, one ngspice run of the transistor-level mux for
the Verilog model, the LEF and the datasheet's cases, 236 s in all at 9165f2e).
At 379848c the grid fit, the size stage and pytest ran 19 s, 23 s and 60 s
longer than at 9165f2e, with the same fits and search and six more tests of a
few seconds, which is the spread between runs on this machine. At 379848c that leaves 19 min 13 s.

Notes
-----

Run time (finding 15)
   Alone on this machine, one run of each deck on the rc-extracted slice
   at ss 85 C took: inject 204 s with ngspice's default solver and 2 ns
   steps, 62 s with KLU, and about 12 s with KLU and a 20 ns step ceiling,
   which moved no edge's step by more than 4 uV. Transfer took 42 s with
   the default solver and 25 s with KLU, and 17 s once its eight dc sweeps
   of OUT took 5 mV steps in place of 2.5 mV, at the same swing. The rest of
   the transfer run is mostly the cold operating points after each change
   of source, since ngspice sets up the kit's binned models again after an
   ``alter``. The whole ``signoff run`` makes 100 spec runs (45 transfer,
   45 inject, 5 reset, 5 pixel_node), and the fault bias_reference_3ua
   adds 5 transfer runs. Its spec check took 773 s with eight runs at a
   time on this 8-core machine, where a transfer run took 90 to 140 s and
   an inject run 16 to 27 s, so runs slow down several times when they
   share the machine. ``.ci/run`` at commit f7b61ab (2.5 mV sweeps), pinned
   to 2 cores with ``taskset -c 0,1`` while another ``.ci/run`` used the
   other six for its first 40 minutes, took 54 min 44 s, of which the spec
   check took 2533 s and the faults 447 s. That leaves little room for
   the settle, noise and predict benches, which must bring their own
   savings.

   ngspice's own statistics (``rusage all``), with each deck of ``.ci/run``
   at 8161c3d run alone on one core on the extracted netlist of that run,
   put a transfer run at 22 to 53 s over two passes, of which 0.5 to
   0.9 s comes before ibias_ua, 2.4 s (at tt) is the 3 us transient and the
   rest the dc sweeps after it. An inject run took 6.5 to 12 s, a reset run 4.8 to 6.9 s and a
   pixel_node run 3.5 to 5.2 s. Only the bias current rows read a mismatch
   sample of transfer, so a sample now stops once it has printed ibias_ua,
   and takes 0.48 to 0.64 s. The fit is made once, by ``make slice``, and
   pytest reads it. Run on the same extracted netlist, the decks of commit
   6cf24cb printed every figure of all 100 runs exactly as those of 8161c3d.
   The whole ``.ci/run`` of 6cf24cb read gain_error_pct 1.690% at ff -40 C
   against 1.498% at 8161c3d, and pedestals up to 0.9% apart, because its
   extraction numbered the same nets otherwise, which moves the solver's
   steps (abbot-settle:miss:gain_error_repeatability).


Bias current (finding 9)
   benches/transfer.sp holds RST high with VRST at 0.7 V, the maximum pixel
   level, and prints ibias_ua. This is the current that each column bias source
   sinks with its column held at the level that the maximum pixel level gives
   it, taken over the worst of the eight columns. IBIAS was set at 1.30 uA for
   margin, because 1.30 uA x 1.01 for lambda x (1 + 3 x 2.4%) for mismatch
   predicts 1.41 uA in the worst column. ``.ci/run`` at 8161c3d
   (``signoff run signoff/readout_slice.toml``) on the extracted slice of
   this layout gives the results below.

   .. list-table::
      :header-rows: 1

      * - Row
        - Condition
        - Result
        - Limit
      * - bias_current
        - worst of five corners (sf; 1.309 uA at tt)
        - 1.315 uA
        - at most 1.5 uA
      * - bias_current_mismatch
        - tt, worst of 40 mismatch samples (sample 27)
        - 1.391 uA
        - at most 1.5 uA

Reset step (finding 11)
   benches/reset.sp resets the pixels to VRST with SEL high, lets RST fall
   with the edge time rst_edge that its row gives (2 ns for reset_step) and
   reads the column 1 us later. benches/pixel_node.sp lets RST fall in the
   same way and then puts 0.1 fC on the pixel node of column 0, which gives
   the capacitance of the floating pixel node (stretch row pixel_node_cap).
   The charge that the reset device leaves on the pixel is the pixel step
   times that capacitance. The wiring capacitance is the sum of the
   capacitors on the pixel net of column 0 in the extracted netlist of the
   same run (``build/signoff/readout_slice/netlists/readout_slice.spice``).

   In the first layout the pixel wire ran under the RST rail. The rails were
   then moved so that the pixel wire crosses none of them. The first layout
   was run again in a checkout of commit 648c378 with this tree's reset and
   pixel_node decks (``signoff sim signoff/readout_slice.toml reset
   pixel_node --corner tt``). The present layout's figures come from
   ``.ci/run`` at 8161c3d (``signoff run signoff/readout_slice.toml``).

   .. list-table::
      :header-rows: 1

      * - At tt, 2 ns edge
        - First layout
        - Present layout
      * - Pixel node capacitance
        - 8.45 fF
        - 7.65 fF
      * - Wiring capacitance on the pixel net
        - 2.90 fF
        - 2.12 fF
      * - Of which to RST
        - 0.18 fF
        - 0.05 fF
      * - Pixel step
        - 91.5 mV
        - 71.2 mV
      * - Column step
        - 79.8 mV
        - 62.0 mV
      * - Charge left on the pixel
        - 0.77 fC
        - 0.54 fC

   The step depends on the RST edge, because a slow edge lets more of the
   channel charge return to VRST. The column steps below come from
   ``signoff sim signoff/readout_slice.toml reset --at
   rst_edge=2e-10,2e-9,2e-8`` on the present layout at commit 6cf24cb, and
   on the first layout at tt in the checkout named above.

   .. list-table::
      :header-rows: 1

      * - Corner
        - 0.2 ns
        - 2 ns
        - 20 ns
      * - tt
        - 72.6 mV
        - 62.0 mV
        - 44.1 mV
      * - ss 85 C
        - 65.8 mV
        - 58.6 mV
        - 42.1 mV
      * - ff -40 C
        - 81.8 mV
        - 66.8 mV
        - 48.6 mV
      * - sf
        - 88.7 mV
        - 70.7 mV
        - 49.2 mV
      * - fs
        - 60.5 mV
        - 54.6 mV
        - 40.5 mV
      * - tt, first layout
        - 90.3 mV
        - 79.8 mV
        - 61.1 mV

   Once RST has fallen, leakage moves the column by 0.13 to 0.17 mV/us at
   tt, ff -40 C, sf and fs and by 0.66 mV/us at ss 85 C
   (column_drift_mv_per_us of the reset bench in ``.ci/run`` at 8161c3d). Until the tool raises VRST by the step, a
   swing taken with RST held high overstates a real read by the column
   step, 54.6 to 70.7 mV over the five corners.

Dummies (findings 1 and 12)
   Source and drain of a dummy are one net, yet signoff's LVS keeps it. In
   the netgen input of ``.ci/run`` at 8161c3d
   (build/signoff/readout_slice/cells/readout_slice, netgen.layout.spice and
   netgen.schematic.spice) all 16 dummies stand in both netlists as
   devices with source and drain on OUT, each with its gate, body and a
   device class of its own model and size, and netgen matched 90 devices,
   dummies included. LVS therefore shows a dummy that is missing, on
   another gate or body, or of another width, wherever the layout differs
   from the schematic netlist. It cannot show a dummy that the netlist
   stage itself writes wrong, since it holds the layout to that netlist.
   The dummy test (``make dummies``, src/abbot_settle/dummies.py) holds the
   layout to the rule instead. It reads a flat extraction of the GDS that
   Magic writes apart from signoff, so that it also runs on a layout that
   fails LVS. For every channel it finds the
   switch pair between COL[k] and OUT and the inverter between their gates,
   and it requires one nfet dummy on OUT gated by the switch pfet's gate, one
   pfet dummy on OUT gated by EN[k], bodies on VSS and VDD, and each dummy
   half its switch's width within 1%. With the fault dummy_gate_wrong_phase
   planted in a scratch copy, ``signoff run --only drc,lvs`` passed drc and
   failed lvs on the extra gate at EN[4], and the dummy test failed on
   channel 4.

The figures of the mux rows in this file come from ``.ci/run`` on a clean
clone at commit 8161c3d (``signoff run signoff/readout_slice.toml``, its
spec/table.md and run logs), which read them as the run at 66baaa7 did.

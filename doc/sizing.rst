Sizing search
=============

``abbot-settle size SPEC`` chooses the native follower, the row select, the column bias (the reference
takes its size, so the mirror ratio is 1) and IBIAS, and from them the maximum pixel level and VRST. It
searches a grid of sizes fitted in ngspice at every corner, takes the design that meets every binding row
at every corner with the specification's margin, and then predicts that design again from fits made at its
own sizes and bias. The mux switches are chosen by the mux stage from the mux fits as before, and the reset
device, photodiode, enable inverters and sample capacitor are fixed.

Grid
----

``abbot-settle fit --grid`` (``make fit``) sweeps the grid into build/fit/grid/CORNER.json. It takes no
design file, only the specification's reset device and photodiode, the limits file's corners and the
column load of the pedestal row.

.. list-table::
   :header-rows: 1

   * - Variable
     - Model
     - Values
   * - follower W and L
     - sky130_fd_pr__nfet_03v3_nvt
     - W 0.42, 1, 2 and 4 um at L 0.5 and 0.9 um (both native L bins)
   * - row select W and L
     - sky130_fd_pr__nfet_01v8_lvt
     - W 0.42, 0.7, 1, 1.5 and 2 um at L 0.15 and 0.25 um
   * - column bias and reference W and L
     - sky130_fd_pr__nfet_01v8
     - W 1, 2 and 3 um at L 3 and 4 um
   * - IBIAS
     -
     - 1.2, 1.25, 1.3, 1.35 and 1.4 uA

The column bias sits outside the pixel, so its length costs no fill factor (Analysis of APS Readout
Circuit Delay, section 2). The layout at the 10 um column pitch places it up to L 4.36 um only, since a
longer device brings its source track onto the mux's VDD line, so the grid stops at L 4 um. A longer bias
waits for the pitch to become an input of the specification.

Each corner takes three ngspice runs, and the typical corner one more:

.. list-table::
   :header-rows: 1

   * - Deck
     - Holds
   * - grid
     - Id against Vgs of every follower size at source levels 0, 0.45, 0.9 and 1.2 V, and the chain current
       I(vpix, vcol) of all 80 follower and row select pairs on the 20 mV table of the final fit
   * - parts
     - the row select's drop at every size and IBIAS, the mirrored current against the drain level for every
       bias size and IBIAS, the operating-point capacitances, and a transient of a pixel of every follower
       size reset to VRST from 0.4 to 1.3 V in 50 mV steps, with RST falling in 2 ns as the reset_step row
       has it
   * - mux
     - the mux devices, as before
   * - mismatch
     - 100 independent reference and mirror pairs of every bias size at the typical corner's mismatch
       section, seed 1

From these the grid fits the follower's tail law at every IBIAS, lambda_i of every mirror, and the spread
of the mirror ratio. The grid's 0.42/0.9 um follower is refused at every corner and IBIAS except 1.2 and
1.25 uA at ff -40 C, as doc/fits.rst explains, so the search never takes it. That is 16 ngspice runs, and the size stage adds 16
more at the chosen sizes.

Search
------

For each candidate the search predicts, at every corner:

.. list-table::
   :header-rows: 1

   * - Row
     - Prediction
   * - swing
     - The settled column where the chain current (a bicubic spline of ln I over the table) meets the
       mirrored current, on the transfer bench's 5 mV pixel steps from 0 V to the level a reset to VRST
       leaves, over the stretch where the gain holds 90% of its peak
   * - bias_current, bias_current_mismatch
     - The mirrored current with the column at the level the maximum pixel level gives, times 1 + 3 sigma
       of the fitted mirror spread, at every corner and at the typical corner
   * - settling
     - The quasi-static settling of doc/model.rst, with the pixel at its maximum level
   * - settling_channel_switch
     - OUT shares its charge from the top of the swing with the column of a pixel at 0 V, and the bias
       source pulls both down against the chain's tail law: dt = C_T dv / (I_bias - I_chain), until OUT
       holds half an LSB of 10 bits of the step. Below the bottom of its lambda window the bias source
       takes its own fitted Id against Vds, scaled to meet the line there, since a follower at L 0.9 um
       settles that column with the source in triode
   * - noise
     - From the final fit only (see Confirmation)
   * - mux_ron, pedestal_corners, pedestal
     - The mux stage's figures for the chosen pair, the same for every candidate

The maximum pixel level is the highest pixel level at which the gain still holds 90% of its peak, at the
worst corner, rounded down to 1 mV. VRST is the lowest level from which a reset leaves the pixel at or
above it once RST has fallen, at every corner, from the reset transients, rounded up to 1 mV. The benches
that hold RST high put the pixel at the maximum level, and the reset bench and the top of the swing reset
to VRST and let RST fall.

Candidates that meet every binding row with the margin come first, and among them the one with the least
pixel area (follower and row select gate area), then the one with the largest least margin over every row
and corner. Where none meets them, the one with the fewest rows and corners missed is taken, then the one
with the largest least margin. The rows that need no integration are predicted for every candidate, and
since settling can only add misses or lower a margin, they bound each candidate's rank. Settling is
integrated for a candidate only once it ranks first on that bound among those left, so the candidates come
out in their exact order with every row predicted, and a candidate refused on integration ranks last. For
every variable the search writes what the other grid values of that variable, the rest held, predict,
which names the row that bound the choice.

The search also states how far the grid reaches. It finds the largest least margin over the rows it
predicts (the cheap rows bound it from above, so few candidates are integrated), gives the least margin of
the mux stage's rows beside it, which is the same for every candidate, and gives the least predicted gain
error, the stretch row gain_error at its worst corner, among the designs that meet every binding row.

A size or IBIAS pinned in the specification is kept. The search ranks candidates at the nearest grid
value, and the design is then predicted at the pinned value from fits at that value. A size between grid
points is never a candidate, and the grid refuses a size or current it does not hold.

Confirmation
------------

The chosen design is fitted at its own sizes and IBIAS: the same three decks with one point each into
build/fit/point, the mismatch deck, and the final deck of doc/fits.rst into build/fit/CORNER.json. The
operating point, swing, bias current and settling are predicted again from the one-point grid, the noise
from the final fit, and the design file holds every row's figure and margin at every corner with the
predicted misses. Fits that are current are kept, so a stage run that leaves the sizes alone fits nothing.

The search's reasons, the reach and the chosen sizes are printed before the confirming fits. A candidate
that its own fits refuse gives way to the next in rank order, each refusal printed, up to four candidates.
Where no design meets every row, pinned or not, the best is still written with its misses, and
``abbot-settle check`` exits non-zero. The faults bias_reference_3ua and row_select_shrunk rely on this, and
tests/cases/margin_0.15.yaml and margin_0.3.yaml hold the default specification at margins that no design
on the grid reaches.

Reach
-----

On the default specification (the size stage of ``.ci/run`` at commit 532d913) the search integrates 27 of
the 2400 candidates. The largest least margin of the rows it predicts is 13.8%, bias_current at sf, with a
4/0.9 um follower, a 0.42/0.15 um row select, 3/4 um bias devices and IBIAS 1.2 uA, since the grid's least
IBIAS sets the worst column. The mux stage holds its rows to targets of its own and not to the
specification's margin, and its least margin is 11.6% (mux_ron at ss 85 C) for every candidate, so no
margin above 11.6% can be met without a wider switch. At margins of 0.15 and 0.3 (tests/cases) the stage
writes the nearest design with its misses. Among the designs that meet every binding row, the least
predicted gain error is 9.50% at ss 85 C, with a 2/0.5 um follower, a 2/0.15 um row select, 3/4 um bias
devices and IBIAS 1.3 uA. The chosen design is predicted at 2.75% to 9.93% and read 3.05% to 9.90% on the
extracted slice in the same run, against the stretch row's 1%, since the 90% gain criterion that sets the
swing lets the gain fall by up to 10% across it.

The channel-switch prediction lies 3.7% to 5.5% below the settle bench's 1124.5 to 1393.2 ns at every
corner in that run (1080 ns at ff -40 C to 1325 ns at ss 85 C).

Run time
--------

``make bench-size`` times the whole flow from the specification to signoff's verdict. On 2 cores at commit
3b7c599 it took 1232 s: the grid fit 143 s (11.6%), the size stage with its fits at the chosen sizes 93 s
(7.6%), the mux, netlist and layout stages 6 s, and signoff 990 s (80.4%), which ended ``SIGNOFF PASS``.

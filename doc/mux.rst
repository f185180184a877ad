Mux sizing
==========

Each of the eight mux channels is a transmission gate between its column line COL[k] and OUT, with a
half-size dummy pair on OUT and an enable inverter. OUT carries the 1 pF MIM sample capacitor. The mux
stage, ``abbot-settle mux`` (src/abbot_settle/mux.py), chooses the switch widths from the device fits and
writes the switches and dummies into the design file. It runs after ``abbot-settle size`` and
``abbot-settle fit``.

.. list-table:: Devices of one channel
   :header-rows: 1

   * - Role
     - Model
     - Terminals
     - Gate
     - Size
   * - mux_nfet
     - sky130_fd_pr__nfet_01v8_lvt
     - COL[k] to OUT
     - EN[k]
     - chosen, L 0.35 um
   * - mux_pfet
     - sky130_fd_pr__pfet_01v8_lvt
     - COL[k] to OUT
     - ENB[k]
     - chosen, L 0.35 um
   * - mux_dummy_nfet
     - sky130_fd_pr__nfet_01v8_lvt
     - source and drain on OUT
     - ENB[k]
     - half the switch nfet
   * - mux_dummy_pfet
     - sky130_fd_pr__pfet_01v8_lvt
     - source and drain on OUT
     - EN[k]
     - half the switch pfet

Figures of a pair
-----------------

Every figure is read from the fit's own width grid (doc/fits.rst, Mux devices) at each of its levels, with
both terminals at the level. A width that is not on the grid is refused and never interpolated, and the
dummies must be on it as well.

The on-resistance of a channel is 1 / (g_n + g_p), the two on-conductances at the level.

C_p is the capacitance that one idle channel puts on OUT: the off capacitance of both switches plus the on
capacitance of both dummies, whose source and drain are joined.

The pedestal estimate follows one channel through the edge that benches/inject.sp gives EN, a linear
fall from VDD to 0 V in 1 ns (``EN_EDGE_S``), in 400 steps. ENB is taken from the enable inverter's fitted
transfer curve at each step, so it rises near the middle of the EN edge (doc/fits.rst, Mux devices). The
switch nfet and the dummy pfet move with EN, and the switch pfet and the dummy nfet with ENB.

Each device is described at the level by four figures of the fit. Its released charge Q holds the channel
and both overlaps, which the full gate swing moves by VDD, so the channel charge is
Q_ch = Q + 2 C_ov VDD for the nfet and Q - 2 C_ov VDD for the pfet. Over the channel capacitance, the on
capacitance less both off capacitances, Q_ch gives the overdrive at which the device is fully on. The channel
charge and the conductance are taken to fall in proportion to the overdrive that the gate leaves, and a
device whose channel charge has the wrong sign at a level, as the pfet has at the bottom of the swing, has
no channel there.

At every step the charge that leaves a switch channel goes half to each terminal (``SPLIT``), a dummy takes
its channel charge from OUT alone, and each gate couples its step through its overlaps into the terminals it
overlaps. The conductance left in the two switches then relaxes OUT toward the column, keeping the charge of
the pair. OUT holds the sample capacitor and all M channels, C_s + M C_p, and the column holds the column
load that the pedestal row gives (ccol, 2 pF). The estimate is the change of OUT once both switches are off.

With no conduction at all the timing drops out and the estimate reduces to

.. math::

   \Delta V = \frac{\tfrac{1}{2} (Q_n(W_n) + Q_p(W_p)) - Q_n(W_n/2) - Q_p(W_p/2)}{C_s + M \, C_p}

which is what the earlier estimate took. With the switch still on, the charge that the nfet and the dummy
pfet move at the EN edge is shared with the column, and only what moves after the last switch turns off
stays on OUT. The estimate leaves out the follower that drives the column (with the bias at 1.3 uA its time
constant on the column is 60 to 100 ns, against a 1 ns edge), the wiring that couples EN and ENB to OUT, and mismatch between a switch
and its dummies.

Choice
------

The switch nfet is taken from 0.84, 1, 1.26 and 1.5 um and the pfet from 1.5, 2, 2.5, 3 and 4 um, 20 pairs.
The nfet starts at 0.84 um because a dummy under 0.42 um has no model. Each pair is judged at every corner of
the limits file over the column levels from 0.15 to 0.95 V. That range holds the settled column at today's
sizes, which the chain tables of the fits put at 0.17 to 0.29 V with the pixel at 0 V and at 0.79 to 0.91 V
with it at VRST, over the five corners.

.. list-table:: Rows and design margins
   :header-rows: 1

   * - Row
     - Limit
     - Target of the choice
     - Reason for the margin
   * - mux_ron
     - 5 kOhm, worst level and corner
     - 4.5 kOhm (RON_MARGIN 0.9)
     - contact and wire resistance of the extracted mux, which the fit does not hold
   * - pedestal
     - 1 mV in magnitude, worst level and corner
     - 0.5 mV (PEDESTAL_MARGIN 0.5)
     - the wiring that couples EN and ENB to OUT, and mismatch, which the estimate leaves out (Results)

Of the pairs that meet both targets at every corner, the least gate area (switches and dummies) is chosen,
and between equal areas the least C_p. A switch pinned in the specification is kept, and the search runs
over the other one only. Where no pair meets both targets, the pair that comes nearest is written. A pair
whose figure passes the limit itself is recorded in ``design["misses"]``, so ``abbot-settle check`` exits
non-zero, while a pair that meets the limit but not its margin is only marked in ``design["mux"]``.

A fit that is missing, stale or without a mux block is an error that names the corner, and the stage exits
with status 1. The fit file may have been made with or without the follower grid.

Column buffer figures
---------------------

For the shared column buffer of the next release, the stage reports the feedback factor and the
input-referred noise of Analysis of Front-end Multiplexing for Column Parallel Image Sensors (Model
Description, equations 3, 4 and 6):

.. math::

   \beta = \frac{C_{fb}}{2 C_{fb} + M C_p + C_{in}}

   C_{L1} = C_{adc} + C_{out} + C_{in} + M C_p, \qquad
   C_{L2} = C_{adc} + C_{out} + \beta (C_{in} + M C_p + C_{fb})

   v_{n,in}^2 = \frac{8kT}{3} \left( \frac{1}{\beta C_{L2}} + \frac{(C_{in} + M C_p)^2}{C_{fb}^2 C_{L1}} \right)

M is the number of columns (8), C_fb the sample capacitor (999.94 fF nominal), C_p the largest over the
swing at the corner, C_in, C_out and C_adc the ``column_buffer`` of the specification (0.1, 0.2 and 2 pF),
and T the corner's temperature. These figures gate nothing.

The design file
---------------

.. list-table:: Keys that the stage writes
   :header-rows: 1

   * - Key
     - Holds
   * - ``devices.mux_nfet``, ``mux_pfet``, ``mux_dummy_nfet``, ``mux_dummy_pfet``
     - model, w and l (0.35 um)
   * - ``mux.nfet_w``, ``mux.pfet_w``, ``mux.reason``, ``mux.gate_area_um2``
     - the chosen switch widths, why they were chosen, and their gate area with the dummies
   * - ``mux.margins``
     - the two margins, and ``kept`` when the pair meets both targets
   * - ``mux.split``, ``mux.en_edge_s``, ``mux.column_cap_f``
     - the share of a switch's channel charge that goes to each terminal, the EN edge and the column load that
       the pedestal estimate takes
   * - ``mux.corners.CORNER``
     - ``ron_ohm`` and ``ron_level_v``, ``pedestal_v`` and ``pedestal_level_v``, ``parasitic_f``, ``beta``,
       ``noise_v`` (rms)
   * - ``mux.misses``
     - the misses that the stage added to ``misses``, which a second run replaces

Results
-------

The figures below were printed by ``make slice`` at commit cac247e (``abbot-settle size``, ``abbot-settle
fit`` and ``abbot-settle mux`` on specs/readout_slice.yaml), which wrote build/fit/CORNER.json and the mux
entries of build/design/readout_slice.json. 13 of the 20 pairs meet both targets at every corner, and the
1.26 um nfet with the 2 um pfet (dummies 0.63 and 1 um) has the least gate area, 1.71 um2.

.. list-table:: The chosen pair
   :header-rows: 1

   * - Corner
     - Worst Ron (kOhm)
     - at (V)
     - Worst pedestal (mV)
     - at (V)
     - C_p (fF)
     - beta
     - Noise (uV rms)
   * - tt
     - 3.437
     - 0.95
     - -0.041
     - 0.45
     - 6.09
     - 0.465
     - 93.7
   * - ss_hot
     - 4.422
     - 0.95
     - -0.051
     - 0.35
     - 6.05
     - 0.465
     - 102.4
   * - ff_cold
     - 2.601
     - 0.95
     - -0.068
     - 0.825
     - 6.09
     - 0.465
     - 82.6
   * - sf
     - 3.542
     - 0.95
     - -0.031
     - 0.525
     - 5.75
     - 0.466
     - 93.7
   * - fs
     - 3.453
     - 0.95
     - -0.089
     - 0.725
     - 6.17
     - 0.465
     - 93.8

``abbot-settle check`` then exited with status 0. The estimate without the EN and ENB edges, at commit
8161c3d, read -0.085 to -0.104 mV for the same pair.

On the extracted slice of the same pair, ``.ci/run`` at commit 8161c3d read a worst on-resistance of
3.675 kOhm at ss 85 C, with OUT at 0.80 V, the top of that corner's swing, where the estimate above is taken
at 0.95 V. benches/inject.sp read pedestals of +0.123 to +0.168 mV over the five corners without mismatch
and at most 0.255 mV over 40 mismatch samples at tt (0.134 mV without mismatch). Every edge of the five
corners steps OUT up, by +0.004 to +0.168 mV, the other sign from the estimate. In the extracted netlist of
that run (build/signoff/readout_slice/netlists) the wiring couples ENB to OUT by 0.048 fF more than EN for
channel 0 and by 0.080 to 0.087 fF more for the others. As EN falls and ENB rises by 1.8 V, that moves OUT up
by 0.08 to 0.15 mV, and the schematic netlist that the estimate is checked against has no wiring. The
channels bear this out at tt at the bottom level, where channel 0 steps by +0.069 mV and the others by
+0.124 to +0.134 mV. The 0.035 fF more that they carry gives 0.060 mV of that difference.

The pedestal row therefore rests on the margin for two parts that the estimate leaves out, the wiring
coupling of up to 0.15 mV and mismatch, which added 0.12 mV at tt at 8161c3d. With PEDESTAL_MARGIN 0.5 the
estimate must lie under 0.5 mV, which leaves 0.5 mV for them.

Checks
------

tests/test_mux_hand.py works the buffer figures by hand. For the paper's Table 3 (C_fb 400 fF, C_p 80 fF,
C_adc 2 pF) with M = 8 at 27 C, and C_in 100 fF and C_out 200 fF assumed because the paper gives them only
as functions of the amplifier's input device, beta is 0.2597 and the noise 172.9 uV rms. tests/test_mux.py
works the pedestal estimate by hand, with no conduction and with switches that hold OUT and the column
together while either is on, and shows that the estimate follows the inverter's trip point.

The same file compares the fit with second ngspice runs at tt, on the fit that ``make slice`` left in
build/fit. The on-resistance and C_p are taken for the 0.84 um nfet and the 2.5 um pfet, each device held by
sources. The pedestal is taken on channel 0 of the schematic slice of the design, with its own enable
inverter, the column driven by the follower with the pixel held by RST at 0 V and at VRST, and EN falling
in 1 ns from the operating point with steps of at most 50 ps, once as the netlist stage writes it and once
with every dummy taken out. The figures below came from those decks run at commit 6cf24cb against the
build/fit/tt.json of the run above.

.. list-table::
   :header-rows: 1

   * - Figure
     - Second run
     - From the fit
     - Test holds
   * - on-resistance at 0.55 V, V/I with a 1 mV step
     - 2902.5 Ohm
     - 2901.1 Ohm
     - 2%
   * - C_p of one idle channel, ac at OUT, at 0.2 / 0.55 / 0.95 V
     - 2.417 / 3.274 / 6.236 fF
     - 2.439 / 3.276 / 6.236 fF
     - 5%
   * - pedestal without dummies, OUT at 0.234 / 0.850 V
     - -2.070 / -0.422 mV
     - -2.074 / -0.422 mV
     - 2%
   * - pedestal with the dummies, OUT at 0.234 / 0.850 V
     - -0.025 / -0.039 mV
     - -0.032 / -0.038 mV
     - the sign and a factor of 2

A transient of the same channel from 0 V with steps of at most 2 ns, run at commit 8161c3d, read -0.0145 mV
at the bottom level against -0.0248 mV with 50 ps, so the steps are held to 50 ps there. At
0.234 V only the nfet conducts, and the dummies take up 98.8% of its step.

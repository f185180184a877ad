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

The pedestal estimate is the charge left on OUT when EN falls, over the capacitance of OUT:

.. math::

   \Delta V = \frac{\tfrac{1}{2} (Q_n(W_n) + Q_p(W_p)) - Q_n(W_n/2) - Q_p(W_p/2)}{C_s + M \, C_p}

Q is the charge that a device releases into its two terminals together when its gate turns off (negative for
the nfet). A fast edge leaves half of the switch charge on each side (the constant SPLIT), and the dummies,
which turn on at the same edge, draw their own channel charge from OUT. By the time the step is read the
enabled channel is also idle, so all M channels load OUT. The estimate leaves out the delay between EN and
ENB, which the enable inverter sets, the dependence of the split on the edge rate and on the impedance at
COL, and mismatch between a switch and its dummy.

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
     - the EN to ENB delay and the edge rate, which the estimate leaves out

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
   * - ``mux.corners.CORNER``
     - ``ron_ohm`` and ``ron_level_v``, ``pedestal_v`` and ``pedestal_level_v``, ``parasitic_f``, ``beta``,
       ``noise_v`` (rms)
   * - ``mux.misses``
     - the misses that the stage added to ``misses``, which a second run replaces

Results
-------

The figures below were printed by ``abbot-settle size``, ``abbot-settle fit --no-grid`` and
``abbot-settle mux``, run in that order on specs/readout_slice.yaml, which wrote build/fit/CORNER.json and
the mux entries of build/design/readout_slice.json. 13 of the 20 pairs meet both targets at every corner,
and the 1.26 um nfet with the 2 um pfet (dummies 0.63 and 1 um) has the least gate area, 1.71 um2.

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
     - -0.094
     - 0.15
     - 6.09
     - 0.465
     - 93.7
   * - ss_hot
     - 4.422
     - 0.95
     - -0.097
     - 0.15
     - 6.05
     - 0.465
     - 102.4
   * - ff_cold
     - 2.601
     - 0.95
     - -0.089
     - 0.15
     - 6.09
     - 0.465
     - 82.6
   * - sf
     - 3.542
     - 0.95
     - -0.085
     - 0.15
     - 5.75
     - 0.466
     - 93.7
   * - fs
     - 3.453
     - 0.95
     - -0.104
     - 0.70
     - 6.17
     - 0.465
     - 93.8

``abbot-settle check`` then exited with status 0.

On the extracted slice of the same choice, ``.ci/run`` at commit 66baaa7 read a worst on-resistance of
3.67 kOhm at ss 85 C, with OUT at 0.80 V, the top of that corner's swing, where the estimate above is taken
at 0.95 V. benches/inject.sp read pedestals of +0.12 to +0.17 mV over the five corners without mismatch,
of the other sign from the estimate's -0.09 to -0.10 mV and up to 1.8 times its size. The estimate leaves
out the delay of the enable inverter between the EN and ENB edges and the wiring on OUT, which the
extracted run holds, so it serves to choose the dummies and not to predict the pedestal's sign.

Checks
------

tests/test_mux_hand.py works the buffer figures by hand. For the paper's Table 3 (C_fb 400 fF, C_p 80 fF,
C_adc 2 pF) with M = 8 at 27 C, and C_in 100 fF and C_out 200 fF assumed because the paper gives them only
as functions of the amplifier's input device, beta is 0.2597 and the noise 172.9 uV rms.

The same file compares the fit with second ngspice runs at tt, on a fit of that corner made in the test's
own folder, for the 0.84 um nfet and 2.5 um pfet. The figures below came from its decks run once against
the build/fit/tt.json of the run above.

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
   * - pedestal at 0.2 V, one channel into 1 pF, no dummies
     - -1.386 mV
     - -1.392 mV
     - 5% and the sign
   * - the same with the dummies
     - -0.078 mV
     - -0.083 mV
     - 0.02 mV

At 0.2 V only the nfet conducts (0.49 mS against 2 nS for the pfet). In the pedestal runs COL is held by a
source and EN and ENB switch together in 100 ps, which is the case the estimate describes.

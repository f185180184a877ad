Device fits
===========

The fit stage sweeps the slice's devices in ngspice at every corner of the limits file and fits the laws
that the readout model and its prediction use. Each law is fitted only over the region where it holds, and
the fit states that region. The decks are rendered from the Jinja2 templates in
``src/abbot_settle/fit/templates``. ``abbot-settle fit --grid`` sweeps the sizing search's grid and the mux
devices (doc/sizing.rst), and ``abbot-settle fit`` sweeps the design file's sizes with one final deck per
corner, copying each corner's mux fit from its grid file, which was made from the same mux deck. Every deck
includes the kit's ``combined/sky130.lib.spice`` with the corner's section and runs on one thread in its own
folder: the final deck under ``build/fit/runs``, the grid's decks under ``build/fit/grid/runs`` and the
one-point grid at the chosen sizes under ``build/fit/point/runs``. The final fit writes ``build/fit/CORNER.json`` for every corner and the
results table ``build/fit/results.rst``, whose first line after the note names the commit it was made at
(marked where tracked files differ from it), and prints the number of ngspice runs it made, one per deck.
``abbot-settle size`` makes the final fit itself at the sizes it chooses, so ``make slice`` runs 16 grid runs
and 16 at the chosen sizes, and the tests read what it left in ``build/fit`` rather than fitting again.

Regions and laws
----------------

The follower settles from the chain current at the start of settling (the follower and row select with
the pixel at VRST and the column at 0 V, about 210 uA at tt) down to Ib, 1.3 uA. Ib lies in weak
inversion, and most of the settling time is spent in the tail within a few times Ib, so the follower has
two laws.

.. list-table::
   :header-rows: 1

   * - Region
     - Law
     - Range
     - Accepted when
   * - tail (weak and moderate inversion)
     - Id = Ispec (q^2 + q) with 2 q + ln q = (Vgs - Vgs,b) / (n UT) + 2 q_b + ln q_b, where Vgs,b is
       the gate voltage at Ib and q_b = (sqrt(1 + 4 Ib / Ispec) - 1) / 2
     - Ib / 3 to 3 Ib at each source level
     - gm/Id at Ib, 1 / (n UT (1 + q_b)), within 5% of the sweep's, and the residual within 0.02
   * - strong inversion
     - Id = Kn (Vgs - vTF)^gamma with vTF = vT0 + eta vs
     - from the lowest inversion coefficient at which the law holds up to the start of settling
     - the residual within 0.02, with at least two source levels in the range

The tail law is also fitted at a source level of 1.2 V, which a column settling at half the bias current
or less reaches (0.90 V at ss 85 C). That level takes no part in the strong-inversion law or in the drain
sweeps, since at ss 85 C the follower cannot carry the start current of settling there with its drain at
VDD. Grid sizes keep the three levels.

The tail law is the charge-based model of the MOS transistor. Deep in weak inversion it is the exponential
Id = Ib exp((Vgs - Vgs,b) / (n UT)), and it carries the exponential on into moderate inversion with one
more parameter, the specific current Ispec. n and Ispec are fitted by least squares in ln Id at each
source level. The window is taken on both sides of Ib because the column reaches its settled level from
below after a precharge and from above after a channel switch. The gm/Id at Ib of the law against that of
the sweep is this region's acceptance test, because the last time constants of settling are set by gm at
Ib. A fit that needs n at 1 or the inversion coefficient at Ib at 1000 (the bounds of its search) is
refused, since Ib then lies beyond moderate inversion.

The inversion coefficient IC = Id / Ispec of each source level follows from the tail fit. The
strong-inversion range starts at the lowest rung of a ladder of IC values, eight a decade from 1, at which
the power law holds to 0.02 in ln Id from there up to the start of settling, and a level takes part where
its sweep reaches above the bottom of the range. With a limit of 0.05 the range would reach down to IC near
2, where the curvature of moderate inversion raises gamma by about 0.2. gamma is reported as fitted, with
its range, inside or outside the 1 < gamma <= 2 of Analysis of APS Readout Circuit Delay, section 4, and is
never clamped. A fit that needs gamma at a bound of its search (0.2 or 20) is refused. vT0 is the intercept of the power law over that range and is not a threshold voltage. The
residual is the RMS error in ln Id over 64 points a level, spaced evenly in ln Id.

Drain dependence
----------------

lambda_f and lambda_i are each fitted as a line Id = I0 (1 + lambda Vds) over the widest window of Vds,
at least 0.1 V wide, that contains the operating point and over which Id stays within 2% of its line with
a positive I0. Over a narrower window any smooth curve passes as a line at that limit. The follower is
swept at each source level (0, 0.45 and 0.9 V) with the gate held at two points: the settled point, where
Id = Ib with the drain at VDD, and the start of settling, where Id is the chain current above. Its
operating Vds is VDD - vs. The column bias is swept with its gate set for Ib at Vds 0.5 V.

At the settled point no window exists at any level or corner. dId/dVds over Id is 0.64 to 0.66 /V at
Vds 1.8 V, 0.845 to 0.874 /V at 1.35 V and 1.22 to 1.30 /V at 0.9 V, each above 1/Vds, so a line about
the operating point crosses zero at a positive Vds and Id has no I0 (1 + lambda Vds) form there. This is
the weak-inversion drain effect, with Id close to a power of Vds. lambda_f is therefore reported as
undefined there, with the reason. In strong inversion, at the start of settling, the line holds
from 0.57 to 0.71 V up to VDD with lambda_f between 0.18 and 0.31 /V.

The Id against Vgs sweeps of both laws hold the drain at VDD, so Vds = VDD - vs at each level and the
drain effect of the real circuit is already part of the laws, through vTF(vs) and the tail's Vgs,b at each
level. No (1 + lambda_f (VDD - vo)) factor is applied on top of them, which would count the drain twice.
The follower's lambda_f, listed until now as a miss because the old fit took it as a refusal, is resolved
by this: it is undefined at the settled point for the reason above, defined in strong inversion, and used
nowhere.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Device
     - Sweep
     - Fit
   * - n, Ispec, Vgs at Ib
     - follower
     - Id against Vgs from -1 to 1.8 V at source levels 0, 0.45, 0.9 and 1.2 V, drain at VDD
     - tail law, per level
   * - Kn, vT0, eta, gamma
     - follower
     - the same sweeps
     - power law over the strong-inversion range
   * - lambda_f
     - follower
     - Id against Vds from 0 to VDD at each level, gate at the settled point and at the start of settling
     - line over its window, or undefined with the reason
   * - lambda_i
     - column bias
     - Id against Vds from 0 to VDD, gate set for Ib at 0.5 V
     - line over its window
   * - R_a
     - row select
     - Vds with Ib forced into the drain, gate at VDD, source across the column levels
     - largest Vds / Ib
   * - C per um
     - every device
     - operating-point cgg, cgs, cgd, cdb and csb at two widths
     - slope against W
   * - chain current
     - follower and row select
     - I(vpix, vcol) on a 61 by 61 grid
     - table
   * - thermal factor, flicker coefficient
     - follower, row select, reset, bias source, reference
     - drain current noise from .noise through a current-sensing CCVS, at the operating point
     - S_id = 4 k T g x (thermal factor) + K / f^af, with g = gm in saturation and gds in triode; gm, gds
       and gmbs at the same point are kept for the noise network
   * - on-conductance, released charge, overlap, off and on capacitance, noise
     - mux switch nfet and pfet at every width of the mux grid
     - the mux deck, below
     - stored as swept, noise as above with g = gds

The grid covers the native follower at L 0.5 and 0.9 um and W 0.42, 1, 2 and 4 um, for the sizing
search. Every grid size gets both laws with the same regions, up to the final fit's chain current at the
start of settling, and is refused when that chain current is refused. A refused grid size is kept in the
file with its message, is listed with the corner's other refusals and is printed by ``abbot-settle fit``
as a grid size left out, which the sizing search may not choose. Any other refusal, of a device at the
design's sizes or of the mux, makes the command exit non-zero, since a later stage needs that fit. Each
refused grid size has its own row in signoff/pending, which tests/test_fit_engine.py checks.

Mux devices
-----------

The mux deck holds the switch nfet (sky130_fd_pr__nfet_01v8_lvt) and pfet (sky130_fd_pr__pfet_01v8_lvt) at
L 0.35 um and at every width of a fixed grid, the switch widths and their halves for the dummies. Every
figure but the overlap and the noise is taken at 49 levels from 0 to 1.2 V in steps of 25 mV, with both
terminals at the level and the body on its rail (VSS for the nfet, VDD for the pfet). The gate is on at VDD
for the nfet and at 0 V for the pfet, and off at the other rail.

.. list-table::
   :header-rows: 1

   * - Device
     - Widths (um)
     - Noise at widths (um)
   * - nfet
     - 0.42, 0.5, 0.63, 0.75, 0.84, 1, 1.26, 1.5
     - 0.84, 1, 1.26, 1.5
   * - pfet
     - 0.75, 1, 1.25, 1.5, 2, 2.5, 3, 4
     - 1.5, 2, 2.5, 3, 4

Each width has its own copies of the device, each held by sources of its own, so one ngspice run per corner
carries every width and level. The quantities are measured as follows.

.. list-table::
   :header-rows: 1

   * - Key in the fit file
     - Measured as
   * - ``conductance_s`` (S)
     - A dc sweep of the level with the gate on and the terminals 0.5 mV above and below it. Half the
       difference of the two terminal currents, over 1 mV, so that the junction leakage drops out.
   * - ``released_charge_c`` (C)
     - A transient at each level in which the gate moves from on to off in 10 ns, with both terminals held
       at the level by one source. The charge that leaves the device through that source, negative for the
       nfet and positive for the pfet.
   * - ``overlap_f`` (F)
     - The charge of the same transient at 0.6 V while the gate moves 0.5 V from the level, away from the
       channel (nfet gate 0.6 to 0.1 V, pfet gate 0.6 to 1.1 V), over the gate swing and over two
       terminals. One number a width.
   * - ``off_capacitance_f`` (F)
     - An ac analysis at 1 MHz with the gate off. The imaginary part of the admittance of one terminal with
       the other at ac ground, over omega.
   * - ``on_capacitance_f`` (F)
     - The same with the gate on and both terminals joined and driven together.
   * - ``noise``
     - .noise of the drain current from 1 Hz to 10 GHz with the gate on and the terminals at 0.51 and
       0.49 V, fitted as above in triode (g = gds). Null at the widths that are not swept for noise.

The charge is integrated by ngspice itself, as the voltage on a 1 fF capacitor fed by a unit
current-controlled current source that copies the current of the terminal source, so that it follows the
device charges through every time step, the first-order steps at the corners of the ramp included. The
capacitor's 1e12 Ohm dc path offsets it by the junction leakage, so its value at time 0 is subtracted.

BSIM4 picks its source and drain at Vds = 0 by the sign of a rounding error, and where the channel is weak
the two choices give different shares of the channel capacitance at the driven terminal. The off
capacitance is therefore the mean of two copies whose driven terminal sits 0.5 mV above and 0.5 mV below
the level. The joined terminals of the on capacitance and of the ramped devices carry no such split.

The same deck sweeps the enable inverter (nfet_01v8 0.42/0.15 um and pfet_01v8 0.84/0.15 um, the sizes
that ``abbot_settle.spec.ENABLE_INVERTER`` gives every channel), unloaded, with its input from 0 V to VDD in
10 mV steps. Its transfer curve is stored as ``inverter.input_v`` and ``inverter.output_v`` with the sizes,
and ``inverter.trip_v`` is the input at which the output crosses VDD/2. The mux stage takes ENB from this
curve when it follows the EN edge (doc/mux.rst).

``fit_mux`` refuses a corner's mux data when an array does not have one value a level or holds a value that
is not finite, when a conductance lies below -1e-9 S (a pA over 1 mV), when the nfet does not conduct at
some level or either device at the top level, when a released charge is zero or of the wrong sign, when a
capacitance or the overlap is not positive, when a noise point is not in triode or its fit is refused, or when the inverter's input does not run
from 0 V up to VDD, its output does not start within 5% of VDD and end within 5% of VDD above 0 V, or its
output rises anywhere by more than 1 mV.
The message names the device, its width and the corner. A refused mux is left out of the fit file and
listed with the corner's other refusals.

The fit file
------------

Each ``build/fit/CORNER.json`` holds a provenance record: a format number, the SHA-256 of every model file
that the corner's section of the kit library includes (by path relative to the library, so that moving
PDK_ROOT changes nothing), the SHA-256 of each rendered deck with the library path taken out, the sweep ranges
and the mux levels, the sizes of the devices fitted at the design's sizes (follower, row select, reset, column
bias and reference), of the follower and mux grids and of the enable inverter, and Ib and VRST. The mux
switches and dummies and the sample capacitor are not recorded, since ``abbot-settle mux`` writes the mux
devices into the design file after the fit. The file is written through a temporary name and replaced whole. A later
stage reads it only through ``abbot_settle.fit.load``, which renders the decks afresh from today's templates
and design file, hashes today's model files, and refuses the file when any part differs, naming each
difference (for example ``made at other sizes: follower w 2 um in the file, 4 um in the design``). A kit
update therefore cannot pass through an old fit.

Results
-------

The table below is ``doc/fit_results.rst``, a copy of the ``build/fit/results.rst`` that ``make slice``
wrote in the project root at commit 50831f2, at the sizes that the search chose from specs/readout_slice.yaml
(follower 0.42/0.5 um, row select 0.42/0.15 um, reset 0.42/0.5 um, bias and reference 3/4 um, Ib 1.2 uA,
vpix_max 0.815 V), from 5 ngspice runs, one final deck a corner. ``tests/test_fit_engine.py``
reads the fit that ``make slice`` left in ``build/fit`` and fails when its table differs from the copy in
anything but the commit.

.. include:: fit_results.rst

In the tail, n is 1.51 (ss_hot) to 1.66 (ff_cold) at a source level of 0 V and falls to 1.30 to 1.43 at
0.9 V, as the body effect of the native device weakens with reverse body bias, and it is 1.39 to 1.41 at
1.2 V. Ib lies at IC 0.28 to 0.56 at a source level of 0 V and 0.77 to 1.42 at 0.9 V, so the 0.42 um
follower reaches moderate inversion at the top of the swing. In strong inversion gamma is 1.05 (ff_cold) to
1.26 (ss_hot), inside the paper's range at every corner, from IC 5.6 to 10 up to the start of settling.

The mux figures here are from the same run. The on-resistance of the 0.84 um nfet with the 2.5 um pfet is at
its worst from 0.15 to 0.95 V at 0.95 V at every corner, 2.73 kOhm at ff_cold to 4.60 kOhm at ss_hot. Over all
levels it peaks at 0.975 to 1.05 V, 2.85 to 4.61 kOhm. With its body at VDD the pfet conducts weakly at 0.5 V
(gds of the noise widths 0.13 to 53 uS over the corners), and its thermal factor against gds is 0.47 to 0.74
with a flicker corner of 0.6 to 15 kHz. The nfet's thermal factor is 0.81 to 0.88 with a flicker exponent of
1.20 and a corner of 89 to 183 kHz. The nfet's overlap is 0.23 to 0.26 fF per um of width and the pfet's 0.020
to 0.022 fF per um, which is what its model sets (cgdo 2e-11 F/m over the corner's oxide ratio, and cf 0). The
0.84 um nfet releases 2.07 to 2.15 times the charge of the 0.42 um one over the levels and corners, so a
half-size dummy does not take up all of the switch's charge.

In the same run the enable inverter's output crosses half the supply at an input of 0.88 V at tt, 0.77 V at sf and 0.99 V
at fs, where the pfet and the nfet are out of balance, and falls from 90% to 10% of VDD over 0.131 (ss_hot) to
0.155 V (ff_cold) of input. An EN edge of 1 ns moves that far in 73 to 86 ps, so ENB rises close to the middle of the
EN edge at every corner.

Refusals
--------

The grid's 0.42/0.9 um follower is refused at every corner. At Ib it lies beyond moderate inversion, and
the tail law reaches its bound of n = 1. Its refusal is listed in signoff/pending as
abbot-settle:miss:follower_grid_w0.42_l0.9. Every other fit is accepted at every corner.

Checks against a second run
---------------------------

tests/test_fit_hand.py compares one figure of each kind with a second ngspice run of its own decks,
tests/cases/fit/hand_points.py, which wrote tests/cases/fit/hand_points.json at tt with the follower at
2/0.5 um and its source at 0.2, 0.5 and 0.8 V. The fits are taken on that file's sweeps. The mux devices
are compared with tests/cases/fit/mux_points.py, which wrote tests/cases/fit/mux_points.json at tt, and
their fit is taken on tests/cases/fit/tt_mux_sweeps.json, which tests/cases/fit/generate.py wrote from the
mux deck.

.. list-table::
   :header-rows: 1

   * - Figure
     - Fit
     - Second run
     - Limit
   * - strong-inversion current at Vgs 0.2174 V, source 0.5 V
     - 98.82 uA
     - 100.00 uA
     - 5%
   * - tail-law gm/Id at Ib, source 0.2, 0.5 and 0.8 V
     - 23.237, 23.648, 23.632 /V
     - 23.229, 23.644, 23.635 /V
     - 5%
   * - tail-law current 30 mV below and above Vgs at Ib, source 0.5 V
     - 0.6283 and 2.5817 uA
     - 0.6285 and 2.5810 uA
     - 3%
   * - lambda_f at the start of settling, source 0.5 V
     - 0.2457 /V
     - 0.2490 /V from Vds 0.8 and 1.6 V
     - 10%
   * - lambda_i about Vds 0.5 V
     - 0.0482 /V
     - 0.0448 /V from Vds 0.5 and 1.5 V
     - 10%
   * - mux nfet 1 um on-conductance at 0.5 V
     - 431.09 uS
     - 430.23 uS from 10 mV across the channel
     - 1%
   * - mux pfet 2 um on-conductance at 0.9 V
     - 127.74 uS
     - 128.26 uS from 10 mV across the channel
     - 1%
   * - mux nfet 1 um released charge at 0.5 V
     - -2.74257 fC
     - -2.74259 fC, the gate-to-terminal capacitance integrated over the gate from 0 V to VDD in 5 mV steps
     - 1%
   * - mux pfet 2 um released charge at 0.9 V
     - 1.76028 fC
     - 1.76030 fC, the same integral
     - 1%

At the settled point (source 0.5 V) the two drain points of the second run, 1.1850 uA at Vds 1.2 V and
1.4173 uA at 1.4 V, give a line that reaches zero at Vds 0.179 V, and the fit finds no lambda_f on the same
sweep. Doubling or halving n, or reversing the sign of the gate drive in the tail law, misses the second
run by 28% to 311%. Doubling, halving or negating a mux figure misses it by about 50% or more. The flicker
term at 1 kHz and the thermal factor against 4 k T g are compared in the same file.

Device fits
===========

The fit stage sweeps the slice's devices in ngspice at every corner of the limits file and fits the
parameters that the readout model and its prediction use. The decks are rendered from the Jinja2
templates in ``src/abbot_settle/fit/templates``. Each corner gets one deck at the design file's sizes and
one for the follower grid, both of which include the kit's ``combined/sky130.lib.spice`` with the
corner's section and run on one thread in their own folder under ``build/fit/runs``. ``abbot-settle
fit`` writes ``build/fit/CORNER.json`` for every corner, with the sizes the fit was made at, and prints
the number of ngspice runs it made, one per deck. That is two per corner with the grid and one with
``--no-grid``.

Parameters
----------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Device
     - Sweep
     - Fit
   * - Kn, vT0, gamma
     - follower
     - Id against Vgs at source levels 0, 0.45 and 0.9 V, drain at VDD
     - Id = Kn (Vgs - vTF)^gamma from Ib to the current at the start of settling (the chain current with
       the pixel at VRST and the column at 0 V), tied to the sweep's Id and gm/Id at Ib; accepted when
       gm/Id at Ib is within 5%, the residual within 0.4 (RMS of ln Id) and gamma below 4
   * - eta
     - follower
     - the same three levels
     - vTF = vT0 + eta vs, linear
   * - lambda_f
     - follower
     - Id against Vds at the gate that gives Ib at the top level
     - Id = I0 (1 + lambda Vds), linear, accepted only with a positive intercept and within 2% of a line
   * - lambda_i
     - column bias
     - Id against Vds, gate set for Ib at 0.5 V
     - the same form above 0.25 V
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
     - S_id = 4 k T g x (thermal factor) + K / f^af, with g = gm in saturation and gds in triode

The grid fit covers the native follower at L 0.5 and 0.9 um and W 0.42, 1, 2 and 4 um, for the sizing
search. Every grid size is fitted over the final fit's current range, from Ib to the chain current at the
start of settling, and is refused when that chain current is refused. A refused grid size is kept in the
file with its message, is listed with the corner's other refusals and makes ``abbot-settle fit`` exit
non-zero.

Results
-------

The figures in this section come from ``abbot-settle size`` followed by ``abbot-settle fit --workers 2``
in the project root, which wrote ``build/fit/CORNER.json`` for the five corners and their decks and
sweeps under ``build/fit/runs``. The sizes are those of specs/readout_slice.yaml (follower 2/0.5 um, row
select 1/0.15 um, reset 0.42/0.5 um, bias and reference 2/4 um, Ib 1.30 uA, pixel 0.7 V). The run made
10 ngspice runs and took 37.2 s of wall time.

.. list-table::
   :header-rows: 1

   * - Corner
     - Kn (A/V^gamma)
     - vT0 (V)
     - eta
     - gamma
     - residual
     - gm/Id error
     - lambda_i (1/V)
     - R_a (kOhm)
   * - tt
     - 5.89e-4
     - -0.395
     - 0.133
     - 2.99
     - 0.317
     - -2.8%
     - 0.046
     - 3.74
   * - ss_hot
     - 3.78e-4
     - -0.459
     - 0.151
     - 3.07
     - 0.265
     - -2.3%
     - 0.041
     - 6.13
   * - ff_cold
     - 1.00e-3
     - -0.308
     - 0.112
     - 2.83
     - 0.392
     - -3.5%
     - 0.055
     - 2.26
   * - sf
     - 5.62e-4
     - -0.461
     - 0.133
     - 2.93
     - 0.335
     - -2.9%
     - 0.046
     - 2.63
   * - fs
     - 6.22e-4
     - -0.330
     - 0.132
     - 3.05
     - 0.299
     - -2.7%
     - 0.046
     - 7.67

R_a is largest with the column at 0.9 V at every corner. The thermal factors at tt are 0.94 for the
follower, 0.84 for the row select, 0.87 for the reset device, 2.24 for the bias source and 2.23 for the
reference. The flicker corners at tt lie at 466 kHz for the follower, 6.2 kHz for the row select,
105 kHz for the bias source and 103 kHz for the reference. The reset device carries no drain current at
its operating point, so it shows no flicker term.

Refusals
--------

The follower's gamma lies between 2.8 and 3.1, above the 1 < gamma <= 2 of Analysis of APS Readout
Circuit Delay, section 4. The fit searches that range first and goes past it only when no gamma there
meets both limits, which is the case at every corner. The law is therefore reported with gamma as
fitted, and the closed forms of the readout model cannot take it. The settling prediction, not built
yet, is to integrate the chain-current table instead. The search past the paper's range runs beyond the
ceiling of 4, so a steeper law is refused rather than reported as gamma 4.

At every corner the follower's lambda_f is refused. At tt and Ib its Id rises from 1.30 to 2.89 uA between Vds
0.9 and 1.8 V, so a line through it crosses zero at a positive Vds (dId/dVds over Id is 1.33 to 1.40 /V at 0.9 V), which the
form I0 (1 + lambda Vds) of section 3 cannot hold. The Id against Vgs sweeps are taken with the drain
at VDD, so this drain dependence is already part of eta. The refusal is listed in signoff/pending.

Two grid sizes are refused in the same run.

.. list-table::
   :header-rows: 1

   * - Grid size
     - Corners
     - Reason
   * - 4/0.5 um
     - every corner
     - best gamma 4.83 (tt), 4.95 (ss_hot), 4.59 (ff_cold), 4.70 (sf) and 4.97 (fs), at or beyond the
       ceiling of 4, with a residual of 0.84 to 0.94 at gamma 2
   * - 0.42/0.5 um
     - ss_hot
     - gm/Id at Ib off by -5.1% at gamma 1.67 and at gamma 2

At tt and ss_hot the messages read::

   follower 4/0.5 um at tt: residual 0.889 in ln Id from 1.3e-06 to 0.000213 A (limit 0.4) at gamma 2, and beyond 1 < gamma <= 2 the best gamma 4.83 lies at or beyond the ceiling 4
   follower 0.42/0.5 um at ss_hot: gm/Id at Ib off by -5.1% (limit 5%) at gamma 1.67, and beyond 1 < gamma <= 2 gm/Id at Ib off by -5.1% (limit 5%) at gamma 2

The current range matters at ff -40 C. At commit ed87132 the grid still took its range up to each
follower's own current with the source at 0 V, and ``abbot-settle fit --workers 2`` at that commit
refused the grid's 2/0.5 um at ff_cold with a residual of 0.432 up to 340 uA. Settling starts from the
chain's current instead (264 uA), since the row select holds the follower's source above the column.
Over that range, which the grid now shares with the final fit, the same device is accepted with 0.392,
the closest of the five corners to the limit.

Checks against a second calculation
-----------------------------------

tests/test_fits.py compares one figure of each kind with an ngspice operating point or a hand
calculation, from tests/cases/fit/hand_points.json (written by tests/cases/fit/hand_points.py): gm/Id at
Ib from the fit (23.47 /V) against the operating point (23.23 /V), lambda_i (0.0433 /V) against two
drain points (0.0448 /V), the flicker term at 1 kHz against a single-frequency noise run, and the
thermal factor against 4 k T gm or 4 k T gds.

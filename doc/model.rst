Readout model
=============

The readout model (src/abbot_settle/model/) predicts how a selected pixel
drives its column. The follower's gate sits at the pixel level v_in, its source
v_of reaches the column line v_o through the access resistance R_a of the row
select, and the column bias source pulls I_b out of the column, whose total
load is C_T. The closed forms of Analysis of APS Readout Circuit Delay
(sections 2 to 4) are implemented, each derived again from its circuit
equations, and each is checked against solve_ivp on the same equations.

Circuit equations
-----------------

With every non-ideality present, the column obeys (section 3, extended by the
power law of section 4 and by the body factor)

.. math::

   I_f = K_n (v_{in} - v_{TF} - v_{of})^{\gamma} \, (1 + \lambda_f (V_{DD} - v_o))

   I_f = (v_{of} - v_o) / R_a

   I_f = I_b (1 + \lambda_i v_o) + C_T \, dv_o/dt

   v_{TF} = v_{T0} + \eta \, v_{of}

Every closed form sets some of these terms to zero. The follower lambda has no
closed form and is only integrated.

.. list-table:: Parameters (Readout, SI units)
   :header-rows: 1
   :widths: 12 14 50

   * - Field
     - Symbol
     - Meaning
   * - kn
     - K_n
     - follower gain factor (A/V^gamma)
   * - vt0
     - v_T0
     - follower threshold with its source at 0 V
   * - ib
     - I_b
     - bias current
   * - ct
     - C_T
     - total load on the column
   * - vin
     - v_in
     - follower gate (pixel) level
   * - vo0
     - v_o(0)
     - column level before the row is selected
   * - vdd
     - V_DD
     - supply, default 3.3 V
   * - bits
     - n
     - resolution that sets the settling band, default 10
   * - ra
     - R_a
     - access (row select) resistance, default 0
   * - lambda_i
     - lambda_i
     - bias source channel-length modulation, default 0
   * - lambda_f
     - lambda_f
     - follower channel-length modulation, default 0
   * - gamma
     - gamma
     - follower current exponent, default 2
   * - eta
     - eta
     - body factor of the follower threshold, default 0

.. list-table:: Functions
   :header-rows: 1
   :widths: 30 50

   * - Function
     - Returns
   * - settling_square_law(p)
     - settling time, square law, section 2
   * - settling_access_resistance(p)
     - settling time with R_a, section 3
   * - settling_bias_lambda(p)
     - settling time with lambda_i, section 3
   * - settling_gamma_series(p, max_terms, rel_tol)
     - settling time for 1 < gamma <= 2, section 4
   * - energy(p)
     - energy drawn from V_DD from the row select edge to T_s, section 2
   * - swing(p), final_level(p)
     - v_o(inf) - v_o(0) and v_o(inf) for whatever non-idealities p holds
   * - integrate(p), settling_kcl(p)
     - the integrated transient (t, vo, settling_time, final, energy) and its
       settling time

Settling band
-------------

Settling time T_s is the time from the row select edge until the column stays
within half an LSB of its final level (section 2). The band is
(v_o(inf) - v_o(0)) / 2^(n+1), taken around v_o(inf), and every form uses the
final level of its own equations. A closed form integrates its variable from
alpha, its value at v_o(0), to beta, its value at the lower band edge
v_o(inf) - (v_o(inf) - v_o(0)) / 2^(n+1). Where the variable is linear in v_o
and equals rho at v_o(inf), this gives

.. math::

   \beta = \rho + (\alpha - \rho) / 2^{n+1}

Every form needs the column to rise, which is alpha > rho (the follower gives
more than the bias current at v_o(0)). An input that fails this has no settled
answer and is refused.

Square-law settling
-------------------

With R_a, both lambdas and eta at zero and gamma = 2, let u = v_in - v_TF - v_o.
The column equation C_T dv_o/dt = K_n u^2 - I_b becomes

.. math::

   C_T \frac{du}{dt} = -K_n (u^2 - \rho^2), \qquad \rho = \sqrt{I_b / K_n}

and separating the variables from u = alpha to u = beta gives

.. math::

   T_s = \frac{C_T}{2 \sqrt{K_n I_b}}
         \ln \frac{(\beta + \rho)(\alpha - \rho)}{(\beta - \rho)(\alpha + \rho)}

with alpha = v_in - v_TF - v_o(0), beta from the band, and
v_o(inf) = v_in - v_TF - rho. Section 2 prints the prefactor as
C_T / (2 sqrt(K_n) I_b), which is not a time. The prefactor 1/(2 rho K_n) from
the separation equals 1/(2 sqrt(K_n I_b)), the prefactor that section 3 prints
for the same term.

The form holds for any I_b > 0 and alpha > rho. Like the paper, it treats the
bias source as an ideal current at every column level and the follower as
saturated throughout, and neither is checked.

Body factor
-----------

The native follower's body is the substrate, so its threshold rises with its
source, v_TF = v_T0 + eta v_of. With R_a = 0 the overdrive is
u = v_in - v_T0 - (1 + eta) v_o, so du = -(1 + eta) dv_o and

.. math::

   \frac{C_T}{1 + \eta} \frac{du}{dt} = -K_n (u^2 - \rho^2)

Every form therefore takes C_T / (1 + eta) in place of C_T, with
alpha = v_in - v_T0 - (1 + eta) v_o(0) and
v_o(inf) = (v_in - v_T0 - rho) / (1 + eta). The beta relation is unchanged,
since u is still linear in v_o. Two forms need more than the changed
capacitance, and their sections below give the details. In the access
resistance form only the follower term takes C_T / (1 + eta), and in the
lambda_i form the bias slope becomes lambda_i / (1 + eta). The energy keeps
C_T in its charge term.

Energy and swing
----------------

Every charge that reaches the column comes through the follower's drain, so
the supply delivers I_f = I_b + C_T dv_o/dt, and over the settling time

.. math::

   E = V_{DD} \left( I_b T_s + C_T (v_o(T_s) - v_o(0)) \right)
     = C_T V_{DD} \left( \frac{\rho}{2} \ln \frac{(\beta + \rho)(\alpha - \rho)}{(\beta - \rho)(\alpha + \rho)}
       + v_o(T_s) - v_o(0) \right)

using I_b / (2 sqrt(K_n I_b)) = rho / 2. Here
v_o(T_s) - v_o(0) = (1 - 2^-(n+1)) S. Section 2 prints v_o(0) - v_o(T_s), which
subtracts the charge put on C_T and gives a negative energy at every bias
current of the example (-5.12 pJ at 0.1 uA). With eta the first term uses the
settling time with C_T / (1 + eta) while the charge term keeps C_T. The energy
is a square-law form and refuses every other non-ideality.

The swing is S = v_o(inf) - v_o(0), as printed in section 2 for the square
law. final_level() and swing() also cover the non-ideal cases. They use a
closed final level where one exists (square law, power law and R_a without
either lambda, or lambda_i alone) and otherwise the root of the net column
current between v_o(0) and the follower's cut-off.

Access resistance
-----------------

With R_a > 0 (lambdas zero, gamma = 2), the variable is the follower's own
overdrive w = v_in - v_TF - v_of, so I_f = K_n w^2 and

.. math::

   v_o = v_{of} - R_a K_n w^2 = \frac{v_{in} - v_{T0} - w}{1 + \eta} - R_a K_n w^2

   dv_o = -\left( \frac{1}{1 + \eta} + 2 R_a K_n w \right) dw

Substituting in C_T dv_o/dt = K_n (w^2 - rho^2) and integrating from alpha to
beta, with the partial fraction of w / (w^2 - rho^2) for the second term:

.. math::

   T_s = \frac{C_T / (1 + \eta)}{2 \sqrt{K_n I_b}}
         \ln \frac{(\beta + \rho)(\alpha - \rho)}{(\beta - \rho)(\alpha + \rho)}
       + R_a C_T \ln \frac{\alpha^2 - \rho^2}{\beta^2 - \rho^2}

alpha and beta are w at v_o(0) and at the lower band edge, from the positive
root of (1 + eta) R_a K_n w^2 + w = v_in - v_T0 - (1 + eta) v_o. The final
level is v_o(inf) = (v_in - v_T0 - rho) / (1 + eta) - R_a I_b, so the swing
loses R_a I_b. Since w is not linear in v_o, beta does not follow the relation
of the settling band and is solved from the band edge itself.

Section 3 prints this form with eta = 0 and leaves alpha and beta undefined.
Taken on v_in - v_TF - v_o, as in section 2, they are off by the drop R_a I_f,
and the form then reads 58% short of the integration at 1 uA and 100 kOhm in
the example. They are therefore taken on w. With eta the
follower term takes C_T / (1 + eta) and the R_a term keeps C_T, because the
drop across R_a does not move the threshold. This is the same as the whole form
with C_T / (1 + eta) and R_a (1 + eta).

The form holds while the follower can still deliver I_b through R_a at
v_o(0), which is alpha > rho in w.

Bias source lambda
------------------

With lambda_i > 0 (R_a, lambda_f zero, gamma = 2), let a = v_in - v_T0 and
u = a - (1 + eta) v_o. The column equation
C_T dv_o/dt = K_n u^2 - I_b (1 + lambda_i v_o) becomes

.. math::

   \frac{C_T}{1 + \eta} \frac{du}{dt}
     = -\left( K_n u^2 + \lambda' I_b u - I_b (1 + \lambda' a) \right),
   \qquad \lambda' = \frac{\lambda_i}{1 + \eta}

Completing the square with s = u + lambda' I_b / (2 K_n) gives
-K_n (s^2 - rho^2) with

.. math::

   \rho = \sqrt{\frac{I_b (1 + \lambda' a)}{K_n} + \left( \frac{\lambda' I_b}{2 K_n} \right)^2}

and the square-law result in s,

.. math::

   T_s = \frac{C_T / (1 + \eta)}{2 K_n \rho}
         \ln \frac{(\beta + \rho)(\alpha - \rho)}{(\beta - \rho)(\alpha + \rho)}

with alpha = lambda' I_b / (2 K_n) + a - (1 + eta) v_o(0) and beta from the
band relation, since s is linear in v_o. The final level is
v_o(inf) = (a - rho + lambda' I_b / (2 K_n)) / (1 + eta).

Section 3 prints rho as the root of I_b (1 + lambda_i a) / K_n minus
(lambda_i I_b / 2K_n)^2 outside the root. That subtracts V^2 from V, and
completing the square puts the term inside the root with a plus sign. The
difference is small at the example's K_n (the two roots differ by 4.3 uV at
1 uA and lambda_i = 0.1 /V) and grows as I_b / K_n rises. The printed alpha
and beta use v_omin and v_omax, read here as v_o(0) and the lower band edge of
this form's own final level. The printed v_tf is v_TF.

The form holds for 1 + lambda_i v_o(0) > 0 and alpha > rho.

Follower lambda
---------------

The follower's lambda_f multiplies the drive by 1 + lambda_f (V_DD - v_o),
and the paper gives no closed settling time for it (section 3). It is only
integrated, and inputs for which 1 + lambda_f (V_DD - v_o) is not positive up
to the follower's cut-off are refused. The native follower has no such form at the
settled point, and the fitted laws already hold its drain at V_DD
(doc/fits.rst), so a model fed from the fits keeps lambda_f at 0.

Gamma series
------------

With I_f = K_n u^gamma and no other non-ideality,
C_T du/dt = -(K_n u^gamma - I_b). With x(u) = (I_b / K_n) u^-gamma < 1 the
integrand expands as a geometric series,

.. math::

   dt = -\frac{C_T}{K_n} \sum_{j \ge 1} \left( \frac{I_b}{K_n} \right)^{j-1} u^{-j\gamma} \, du

and integrating term by term from alpha down to beta gives section 4's form,

.. math::

   T_s = \frac{C_T}{K_n} \sum_{j=1}^{\infty} \left( \frac{I_b}{K_n} \right)^{j-1}
         \frac{\beta^{1 - j\gamma} - \alpha^{1 - j\gamma}}{j\gamma - 1}

with rho_gamma = (I_b / K_n)^(1/gamma), v_o(inf) = v_in - v_TF - rho_gamma, and
alpha and beta as in the square law with rho_gamma. C_T becomes
C_T / (1 + eta) with the body factor. Section 4 states 1 < gamma < 2. The
series also holds at gamma = 2, where it sums to the square-law form, so
1 < gamma <= 2 is accepted. At gamma = 1 the first term is a logarithm and the
form does not apply.

Every term is positive. Writing r = beta / alpha and m = j gamma - 1, the ratio
of term j + 1 to term j is

.. math::

   \frac{t_{j+1}}{t_j} = x_\beta \, \frac{m}{m + \gamma} \,
                         \frac{1 - r^{m + \gamma}}{1 - r^{m}} \le x_\beta,
   \qquad x_\beta = \frac{I_b}{K_n} \beta^{-\gamma}

because 1 - r^m is concave in m and zero at m = 0, so (1 - r^m) / m falls with
m. The tail after term J is therefore below t_J x_beta / (1 - x_beta). The sum
stops at the first J where that bound is at most rel_tol times the partial sum
(default 1e-9), so the result falls short of the full sum by no more than
rel_tol of itself. x_beta >= 1 means beta <= rho_gamma and is refused. If the
bound is not met within max_terms terms (default 200000),
settling_gamma_series raises ModelError and returns no value.

Near settling, beta - rho_gamma = (alpha - rho_gamma) / 2^(n+1), so
1 - x_beta is about gamma (alpha - rho_gamma) / (rho_gamma 2^(n+1)) and the
number of terms grows as its inverse. The example needs 70 to 2146 terms
(I_b 0.1 to 1.9 uA, gamma 1.1 to 2). A start near the final level needs far
more. At I_b = 0.5 uA and alpha = 1.1 rho_gamma the sum needs 163129 terms at
gamma = 2 and 296496 at gamma = 1.1, so the second is refused at the default
limit.

Integration
-----------

integrate() solves the circuit equations of the first section with every term
present. Its states are v_o and the follower's charge divided by C_T, so both
are in volts. At each step the follower current is found from the loop through
R_a by solving k w^gamma + w = v_in - v_T0 - (1 + eta) v_o for the overdrive w,
with k = (1 + eta) R_a K_n (1 + lambda_f (V_DD - v_o)), in closed form for
gamma = 2 and by brentq otherwise. The current is zero once the drive is not
positive.

.. list-table:: Integration settings
   :header-rows: 1
   :widths: 30 40

   * - Setting
     - Value
   * - method
     - LSODA, rtol 1e-10, atol 1e-12 V
   * - first span
     - 60 tail time constants
   * - span growth
     - doubled until the band is held, at most 20 times
   * - hold
     - 10 tail time constants after the last crossing

The tail time constant is C_T divided by the slope of the net column current at
v_o(inf). Events at both band edges record every crossing. T_s is the last
crossing, read from the event root finder, so an overshoot that leaves the band
and returns is counted. The energy is V_DD times the follower charge at T_s,
read from the dense output. A run that fails, or a column that does not hold
its band within the last span, raises ModelError.

Each closed form agrees with the integration within 1% at mid-range and at the
edges of its range (I_b 0.05 to 3 uA, alpha at 1.2 rho, R_a up to 500 kOhm,
lambda_i up to 0.5 /V, gamma 1.1 and 2, eta 0.3) in tests/test_model.py. On the
example below the two agree to 0.012 ppm in settling time.

Refused inputs
--------------

Every refused input raises ModelError, a ValueError, with the reason:

* a parameter that is missing, not a number or not finite
* K_n, I_b, C_T or V_DD not positive, R_a, either lambda or eta negative
* bits not a whole number from 1 to 24, gamma outside 1 < gamma <= 2
* 1 + lambda_i v_o(0) not positive (a negative bias current)
* a column that does not rise from v_o(0), which covers alpha <= rho and
  beta <= rho
* a closed form given a non-ideality it does not include
* a gamma series not converged within its term limit, or a bad term limit or
  tolerance

Differences from the printed equations
--------------------------------------

All places where the implementation departs from Analysis of APS Readout
Circuit Delay are listed here.

.. list-table::
   :header-rows: 1
   :widths: 10 28 28 34

   * - Section
     - Printed
     - Implemented
     - Reason
   * - 2
     - settling prefactor C_T / (2 sqrt(K_n) I_b)
     - C_T / (2 sqrt(K_n I_b))
     - separation of variables gives 1/(2 rho K_n), and the printed
       prefactor is not a time
   * - 2
     - energy term + v_o(0) - v_o(T_s)
     - + v_o(T_s) - v_o(0)
     - the charge put on C_T is drawn from V_DD, and the printed sign gives a
       negative energy
   * - 3
     - R_a form with alpha and beta undefined
     - alpha and beta on the follower's own overdrive w, beta solved from the
       band edge
     - w is the variable of the separation, and the overdrive on v_o is off by
       R_a I_f
   * - 3
     - rho = sqrt(I_b (1 + lambda_i (v_in - v_tf)) / K_n) - (lambda_i I_b / 2K_n)^2
     - (lambda_i I_b / 2K_n)^2 inside the root, added
     - completing the square, and the printed form subtracts V^2 from V
   * - 3
     - v_omin, v_omax in the lambda_i alpha and beta
     - v_o(0) and the lower band edge of the form's own final level
     - the symbols are not defined in the text
   * - 4
     - 1 < gamma < 2
     - 1 < gamma <= 2
     - the series holds at gamma = 2 and sums to the square law there
   * - 4
     - infinite sum
     - sum to a tail bound of rel_tol, refused past max_terms
     - the sum converges slowly as beta nears rho_gamma
   * - none
     - no body factor
     - C_T / (1 + eta), with the R_a term keeping C_T and lambda_i / (1 + eta)
     - the native follower's threshold follows its source

Bias study
----------

The paper names typical 0.35 um parameters for section 2 but prints none, so
the study uses the assumed values below. The pixel is at its highest level and
the column starts at 0 V, the worst case of section 2.

.. list-table:: Assumed 0.35 um example
   :header-rows: 1
   :widths: 20 20

   * - Parameter
     - Value
   * - V_DD
     - 3.3 V
   * - K_n
     - 50 uA/V^2
   * - v_T0 (eta = 0)
     - 0.6 V
   * - v_in
     - 2.3 V
   * - v_o(0)
     - 0 V
   * - C_T
     - 1 pF
   * - n
     - 10 bits

``abbot-settle study`` sweeps I_b from 0.1 to 1.9 uA in 0.1 uA steps, prints
the table, and writes build/study/settling_vs_bias.png,
build/study/energy_vs_bias.png and build/study/swing_vs_bias.png (the paper's
Figures 2 to 4). Selected rows of that run:

.. list-table::
   :header-rows: 1
   :widths: 12 16 16 16 14

   * - I_b (uA)
     - T_s form (us)
     - T_s integrated (us)
     - Energy (pJ)
     - Swing (V)
   * - 0.1
     - 1.0426
     - 1.0426
     - 5.8038
     - 1.6553
   * - 0.5
     - 0.5431
     - 0.5431
     - 6.1736
     - 1.6000
   * - 1.0
     - 0.4069
     - 0.4069
     - 6.4834
     - 1.5586
   * - 1.5
     - 0.3429
     - 0.3429
     - 6.7333
     - 1.5268
   * - 1.9
     - 0.3101
     - 0.3101
     - 6.9087
     - 1.5051

As the bias falls from 1.9 to 0.1 uA the settling time rises, in the closed
form and in the integration alike. Settling at 0.1 uA is 3.36 times that at
1.9 uA. This is the opposite of section 2, which claims that lower bias settles
faster (50% shorter over the same range, Figure 2). The tail of the transient
has the time constant C_T / (2 sqrt(K_n I_b)), which grows as the bias falls,
and for these values it outweighs the faster start. As I_b tends to zero the
form tends to C_T (2^(n+1) - 1) / (K_n alpha) = 24.1 us, the time the follower
alone needs to charge C_T into the band. Over 0.1 pA to 10 uA the form falls
monotonically with I_b.

The energy agrees with section 2 in direction. It is 16.0% lower at 0.1 uA
than at 1.9 uA, against the paper's 20% (Figure 3). The bias share
V_DD I_b T_s drops from 1.94 pJ to 0.34 pJ, while the charge share
V_DD C_T (v_o(T_s) - v_o(0)) rises from 4.96 pJ to 5.46 pJ with the larger
swing. The swing rises from 1.505 V to 1.655 V as the bias falls, as section 2
states.

Prediction on SKY130
--------------------

``abbot-settle predict`` (src/abbot_settle/predict.py, with the models in
src/abbot_settle/model/settle.py and src/abbot_settle/model/noise.py) predicts
the settling and read noise of the readout slice at each corner of the limits
file, before extraction. It reads the design file, the fit made at the
design's sizes (a fit made at other sizes, bias, decks or models is refused),
and the wiring that the layout generator paints for COL, OUT and IBIAS, whose
capacitance to substrate follows the area and perimeter rates of the kit's
Magic extraction rules (nominal style). The extracted netlist is never read.

Settling is integrated quasi-statically along the column, dt = C_T dv /
I_net(v), in the variable ln(v(inf) - v), where the exponential tail is
smooth. The follower and row select form one chain whose current follows the
column at once. Above the top
of the tail law's window (3 I_b) the current is the fitted chain table
I(v_pix, v_col), interpolated in ln I along the column. Below it the current
is the follower's tail law (doc/fits.rst), with the row select's fitted drop
R_a(v_col) I solved with it, which sets the last time constants. The bias
source sinks I_b (1 + lambda_i v_col) / (1 + lambda_i V_B), V_B being the
reference's drain level. The column carries ccol of the settling row, its
wiring, the row select's source and the bias source's drain junctions and half
of the enabled channel. OUT carries the sample capacitor from the design file,
its wiring, the other half of the channel, its own dummies off and the seven
other channels with their switches off and dummies on, all from the mux fit.
The column and OUT start at 0 V, and the settling time is when OUT enters
the band of (v(inf) - v(0)) / 2^11 about the settled level, as the settle
bench reads it. OUT trails the column through the channel's on-conductance g
by C_out / g, which delays it by that much and slows the approach by
(C_out / C_T) C_out g_net / g over C_T, g_net being the slope of the net
current. ``settle_transient`` integrates the column and OUT as two nodes with
scipy's solve_ivp, and the quadrature lands 0.2% to 0.6% above it at every
corner, at the design bias and at half of it (tests/test_predict.py holds
them to 1%). The quadrature takes about 3 ms, against about 140 ms for
solve_ivp. The prediction at half the bias current uses the same fits,
since the tail law is fitted from I_b / 3 to 3 I_b. A pixel level outside the
chain table, a settled current outside the tail law's window and a source
level outside its fitted levels are refused, never extrapolated.

Noise is the small-signal network of one column at its settled point: the
pixel held by the reset device's conductance, the follower (gm, gmbs and gds
at the operating point), the row select in triode, the column bias and the
diode-connected reference that sets V_B, the enabled mux channel, and the
capacitances above. Each device in the path adds its fitted drain current
noise, white plus K / f^af, between its drain and source, and the mux channel
its thermal noise at the fitted factor of each of its two devices. The output
density at OUT is found by the adjoint network at 100 points a decade and
integrated from 1 Hz to 10 GHz, then referred to VRST through the gain at
1 Hz. The channel's thermal noise on the sample capacitor is its kT/C, so no
kT/C term is added.

One call from Python, with its output on the fits that ``make slice`` makes at
commit 343e372:

.. code-block:: python

   from abbot_settle import predict

   made = predict.predict("build/design/readout_slice.json", corners=["ss_hot"])[0]
   print(round(made.settling.time * 1e9, 1), round(made.settling_ratio_half_bias, 3),
         round(made.noise.input_referred * 1e6, 1))
   print("\n".join(predict.report([made])))

.. code-block:: text

   630.4 1.701 132.3
   ss_hot
     settling 630.4 ns to 0.8640 V within 0.422 mV; 102.4 ns on the chain table, the rest on the tail law from 0.8040 V; tail time constant 114.3 ns
     capacitance column 2008.1 fF, OUT 1063.7 fF (sample capacitor 999.9 fF, wiring 18.7 fF)
     settling at half the bias current 1072.5 ns, ratio 1.701
     noise 132.3 uV input-referred, 110.0 uV at OUT, gain 0.8318
     noise parts (uV input-referred): follower 74.2, row select 17.0, reset 29.6, column bias 61.7, bias reference 59.3, mux 59.2

Against the extracted slice
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The predict bench of signoff/readout_slice.toml runs the prediction for each
corner and simulates channel 0 of the extracted slice with the settle and
noise benches' stimulus, at the design bias and at half of it. In ``signoff
run signoff/readout_slice.toml`` at commit 343e372:

.. list-table::
   :header-rows: 1

   * - Corner
     - Settling predicted (ns)
     - Simulated (ns)
     - Error
     - Noise predicted (uV)
     - Simulated (uV)
     - Error
     - Half-bias ratio predicted
     - Simulated
   * - tt
     - 508.3
     - 529.4
     - 4.0%
     - 114.9
     - 134.6
     - 14.6%
     - 1.703
     - 1.689
   * - ss 85 C
     - 630.4
     - 658.5
     - 4.3%
     - 132.3
     - 154.1
     - 14.1%
     - 1.701
     - 1.673
   * - ff -40 C
     - 374.3
     - 393.6
     - 4.9%
     - 96.5
     - 113.9
     - 15.3%
     - 1.730
     - 1.705
   * - sf
     - 499.3
     - 518.5
     - 3.7%
     - 114.4
     - 134.4
     - 14.9%
     - 1.689
     - 1.683
   * - fs
     - 519.2
     - 541.8
     - 4.2%
     - 116.2
     - 135.1
     - 14.0%
     - 1.706
     - 1.692

The prediction settles 3.7% to 4.9% early at every corner. Noise reads 14% to 15%
low, and the cause is known. ngspice's breakdown by generator (``noise``
with a summary point) of channel 0 of benches/noise.sp at tt, in a separate run
on the extracted netlist of ``.ci/run`` at 926ffe4, whose layout is this one's,
gives 98.3 uV at OUT from the devices, against the model's 99.5 uV, and
62.6 uV from the thermal
noise of the extracted wiring resistance, chiefly the few ohms in series with
the sample capacitor's plates (OUT to its top plate, and its bottom plate to
VSS), whose noise is integrated up to 10 GHz at the OUT port. The model has no
wiring resistance, so the figure lands low by that term. Both errors lie well
inside the 25% of rows settling_prediction and noise_prediction.

A lower column bias settles more slowly on SKY130, at every corner. The
prediction rises from 458 to 1076 ns at tt (337 to 1334 ns over the corners)
as the bias falls from 1.5 to 0.5 uA, and the extracted slice takes 1.67 to
1.71 times as long at half the design bias. The tail's time constant, near
C_T n U_T / I_b in weak inversion, grows as the bias falls, which is the
opposite of the claim of Analysis of APS Readout Circuit Delay, section 2, as
in the assumed example above. ``abbot-settle study`` prints this side after
the paper's example, with the floating pixel, and draws
build/study/settling_vs_bias_sky130.png.

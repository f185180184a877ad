Specification file
==================

The specification is the YAML file from which ``abbot-settle size`` builds the design file
(specs/readout_slice.yaml for the readout slice). It names the cell, the process kit and the limits
file, the margin that the sizing search holds every binding row to, and the model of every device of
the slice. The follower, row select, column bias and bias reference are sized by the search unless a
size is given, and IBIAS and VRST are chosen by it unless they are given. Every key
is checked before build/design/readout_slice.json is written. The first check that fails stops the
tool with a message that names the file and the key, and a design file left by an earlier
run is removed, so that no later stage reads a stale design.

The kit's device models are read from ``$PDK_ROOT/sky130A/libs.tech``. PDK_ROOT must be set to the
folder that holds the sky130A kit, and the tool stops with an error when it is unset or empty.

Keys
----

Every key below must be present, apart from the sizes of the searched roles, the mux switch roles and
the keys under operating_point, and any other key is refused. A size or level is a number in one of
the forms given under Numbers.

.. list-table::
   :header-rows: 1

   * - Key
     - Type
     - Unit
     - Check
   * - cell
     - text
     -
     - a cell name (a Python identifier, such as readout_slice)
   * - kit
     - text
     -
     - a kit the tool serves (sky130 only), installed at ``$PDK_ROOT/sky130A/libs.tech``
   * - limits
     - text
     -
     - path of the limits file, taken from the working directory unless it is absolute. The file must
       exist and pass the checks under Limits file. When the limits file gives a kit, it must equal
       the specification's kit.
   * - columns
     - number
     -
     - a whole number of at least 1
   * - margin
     - number
     -
     - 0 <= margin < 1, a fraction of each limit. The search takes a design only when every binding
       row is predicted that far inside its limit at every corner.
   * - devices.ROLE.model
     - text
     -
     - a subcircuit device of the kit's models_fet.spice or models_diodes.spice, of the kind the role
       needs (see Roles)
   * - devices.ROLE.w
     - number
     - um
     - greater than 0. For a transistor, W and L must lie together in one model bin of the device,
       with a tolerance of 1e-6 um on each bin edge. A searched role (follower, row_select,
       column_bias, bias_reference) is pinned by giving both W and L and left to the search by giving
       neither. The bias reference always takes the column bias's size.
   * - devices.ROLE.l
     - number
     - um
     - greater than 0, and in a model bin with W as above
   * - operating_point.vrst
     - number
     - V
     - optional; 0 < vrst < the lowest vdd of the limits file's corners (both bounds excluded). When it
       is not given, the search sets it above the maximum pixel level by the predicted reset step.
   * - operating_point.ibias
     - number
     - A
     - optional; 0 < ibias < 0.001 (both bounds excluded). When it is not given, the search chooses it
       from its grid.
   * - column_buffer.c_in, column_buffer.c_out, column_buffer.c_adc
     - number
     - F
     - 0 < value < 1e-9 (both bounds excluded). These are the input capacitance, output parasitic
       and ADC input capacitance of the shared column buffer that follows OUT in the next release.
       The mux stage uses them for the buffer's feedback factor and input-referred noise.

Roles
-----

``devices`` holds these six roles, each a mapping of model, w and l (w and l left out for a searched role
that the search sizes), and may hold the two mux switch roles below it. A mux switch that is given is
pinned, so the mux stage keeps and checks it instead of choosing it.

.. list-table::
   :header-rows: 1

   * - Role
     - Device
     - Model kind
   * - follower
     - source follower of the test pixel
     - nfet
   * - row_select
     - row select switch of the test pixel
     - nfet
   * - reset
     - reset switch of the test pixel
     - nfet
   * - photodiode
     - photodiode of the test pixel
     - diode
   * - column_bias
     - column bias source
     - nfet
   * - bias_reference
     - diode-connected reference of the bias mirror
     - nfet
   * - mux_nfet (optional)
     - nfet of each mux channel's switch, sky130_fd_pr__nfet_01v8_lvt at L 0.35 um and W of at least
       0.84 um, since its half-size dummy has no model under 0.42 um
     - nfet
   * - mux_pfet (optional)
     - pfet of each mux channel's switch, sky130_fd_pr__pfet_01v8_lvt at L 0.35 um
     - pfet

The mux dummies are half the width of their switch, and the enable inverter (nfet_01v8 0.42/0.15 um,
pfet_01v8 0.84/0.15 um) and the sample capacitor (cap_mim_m3_1, 22.21 um square, 1.000 pF by the
kit's 2 fF/um2 over each side grown by 0.15 um) are fixed, so none of them is a key of the
specification.

The kind is taken from the subcircuit name in the kit (a name with ``diode`` is a diode, one with
``pfet`` a pfet, any other an nfet). A diode has no bin check, only the positive size.

Limits file
-----------

The specification reads the limits file (TOML) for its kit, its corners and its rows. The file must
hold at least one ``[[corner]]`` table and at least one ``[[spec]]`` table, and a failed check names
the file, the table by its position and name (for example ``corner 2 (ss_hot)``) and the key.

.. list-table::
   :header-rows: 1

   * - Key
     - Check
   * - corner.name, corner.process
     - present
   * - corner.vdd, corner.temp
     - present, and a finite TOML number
   * - spec.name, spec.figure
     - present
   * - spec.min, spec.max
     - a finite TOML number when given
   * - spec.samples
     - a whole number of at least 0 when given

Numbers
-------

PyYAML reads a number with an exponent but no decimal point (``2e-6``) as text, and a SPICE value
such as ``1.3u`` is text as well. The specification accepts both for every number, as a whole string
made of a decimal mantissa with an optional sign, an optional exponent and at most one scale suffix.
The suffix is read without regard to case, so ``M`` is milli, as in SPICE, and mega must be written
``meg``. Any other text is refused with the message ``FILE: KEY must be a number, not VALUE``
(``columns`` gives ``columns must be a positive whole number, not VALUE``).

.. list-table::
   :header-rows: 1

   * - Written
     - Read as
   * - ``8``, ``0.7``, ``1.30e-6``
     - YAML integer or float
   * - ``2e-6``, ``2E-6``, ``2e0``
     - mantissa and exponent
   * - ``1.3u``, ``1300n``, ``0.0013m``, ``1e3n``
     - mantissa, optional exponent and scale suffix

.. list-table::
   :header-rows: 1

   * - Suffix
     - Factor
   * - f
     - 1e-15
   * - p
     - 1e-12
   * - n
     - 1e-9
   * - u
     - 1e-6
   * - m
     - 1e-3
   * - k
     - 1e3
   * - meg
     - 1e6

SPICE ignores letters that follow a scale factor, but the specification refuses them, so ``1.3uA``
and ``700mV`` stop the tool. Other SPICE factors (g, t, mil), spaces, underscores, an empty value,
NaN and infinity (as ``.nan`` and ``.inf`` or as text) and true or false are refused too. The
suffix scales the number in the key's own unit, and w and l are in um, so ``w: 2u`` means 2e-6 um and
fails the bin check. ``columns`` must come to a whole number, so ``8.0`` and ``8e0`` are read as 8 and
``8.5`` is refused.

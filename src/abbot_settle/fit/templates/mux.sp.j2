{{ title }}
.lib {{ library }} {{ process }}
.temp {{ temp }}
{% macro fet(name, a, gate, b, kind, w) -%}
x{{ name }} {{ a }} {{ gate }} {{ b }} {{ kind.body }} {{ kind.model }} w={{ w | number }} l={{ length | number }} nf=1
{%- endmacro %}

vdd vdd 0 {{ vdd | number }}
vlev lev 0 0
{% for kind in kinds %}
vramp_{{ kind.name }} ramp_{{ kind.name }} 0 pulse({{ kind.on | number }} {{ kind.off | number }} {{ ramp.delay | number }} {{ ramp.time | number }} {{ ramp.time | number }} 1 2)
vnoise_{{ kind.name }} noise_gate_{{ kind.name }} 0 dc {{ kind.on | number }} ac 1
{% endfor %}

* Each width has five copies on the level node lev, each through sources of its own: on with 1 mV across
* it, off with the driven terminal above and below the other, on with its terminals joined, and ramped.
* BSIM4 picks its mode at Vds 0 by the sign of a rounding error, and the share of a weak channel at the
* driven terminal differs between the two modes, so the two off copies are averaged.
* The charge that a ramped copy delivers is integrated by the simulator itself, on a capacitor fed by a
* unit cccs, so that the sum follows the device charges step by step, the first-order steps at the corners
* of the ramp included. The resistor that gives the capacitor a dc path offsets it by the junction leakage,
* and the value at time 0 is taken off.
{% for kind in kinds %}
{% for w in kind.widths %}
{% set tag = kind.name ~ "_" ~ loop.index0 %}
* {{ kind.name }} {{ w | number }} um
vga_{{ tag }} ga_{{ tag }} lev {{ offset | number }}
vgb_{{ tag }} gb_{{ tag }} lev {{ (-offset) | number }}
{{ fet("g_" ~ tag, "ga_" ~ tag, kind.on_node, "gb_" ~ tag, kind, w) }}
vca_{{ tag }} ca_{{ tag }} lev dc {{ offset | number }} ac 1
{{ fet("c_" ~ tag, "ca_" ~ tag, kind.off_node, "lev", kind, w) }}
vcb_{{ tag }} cb_{{ tag }} lev dc {{ (-offset) | number }} ac 1
{{ fet("r_" ~ tag, "cb_" ~ tag, kind.off_node, "lev", kind, w) }}
vco_{{ tag }} co_{{ tag }} lev dc 0 ac 1
{{ fet("o_" ~ tag, "co_" ~ tag, kind.on_node, "co_" ~ tag, kind, w) }}
vq_{{ tag }} q_{{ tag }} lev 0
{{ fet("q_" ~ tag, "q_" ~ tag, "ramp_" ~ kind.name, "q_" ~ tag, kind, w) }}
fq_{{ tag }} 0 qi_{{ tag }} vq_{{ tag }} 1
cq_{{ tag }} qi_{{ tag }} 0 {{ integrator.capacitance | number }}
rq_{{ tag }} qi_{{ tag }} 0 {{ integrator.resistance | number }}
{% endfor %}
{% endfor %}

* the enable inverter of a channel, unloaded, for its transfer curve
vinv_in inv_in 0 0
xinv_n inv_out inv_in 0 0 {{ inverter.nfet.model }} w={{ inverter.nfet.w | number }} l={{ inverter.nfet.l | number }} nf=1
xinv_p inv_out inv_in vdd vdd {{ inverter.pfet.model }} w={{ inverter.pfet.w | number }} l={{ inverter.pfet.l | number }} nf=1

* noise devices on at the noise level, drain current sensed by a ccvs
{% for kind in kinds %}
{% for index in kind.noise %}
{% set tag = kind.name ~ "_" ~ index %}
vna_{{ tag }} na_{{ tag }} 0 {{ noise_terminals[0] | number }}
vns_{{ tag }} na_{{ tag }} nai_{{ tag }} 0
vnb_{{ tag }} nb_{{ tag }} 0 {{ noise_terminals[1] | number }}
{% if kind.name == "nfet" %}
{{ fet("n_" ~ tag, "nai_" ~ tag, "noise_gate_" ~ kind.name, "nb_" ~ tag, kind, kind.widths[index]) }}
{% else %}
{{ fet("n_" ~ tag, "nb_" ~ tag, "noise_gate_" ~ kind.name, "nai_" ~ tag, kind, kind.widths[index]) }}
{% endif %}
hn_{{ tag }} nout_{{ tag }} 0 vns_{{ tag }} 1
{% endfor %}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* on-conductance at every level, 1 mV across the channel
* Half the difference of the two terminal currents is the channel current, and the junction leakage,
* nearly equal at both terminals, drops out.
dc vlev {{ levels.start | number }} {{ levels.stop | number }} {{ levels.step | number }}
{% for kind in kinds %}
{% for w in kind.widths %}
{% set tag = kind.name ~ "_" ~ loop.index0 %}
let conductance_{{ tag }} = (i(vgb_{{ tag }}) - i(vga_{{ tag }})) / {{ (4 * offset) | number }}
{% endfor %}
{% endfor %}
wrdata mux_conductance.txt {{ conductance_vectors | join(" ") }}
destroy all

* enable inverter transfer curve
dc vinv_in {{ inverter.vin.start | number }} {{ inverter.vin.stop | number }} {{ inverter.vin.step | number }}
let inverter_out = v(inv_out)
wrdata mux_inverter.txt inverter_out
destroy all

* capacitances and released charge, one level at a time
* The results are gathered in the constants plot, since every analysis replaces the plot before it.
compose mux_levels values {{ level_values | map("number") | join(" ") }}
{% for vector in loop_vectors %}
let mux_{{ vector }} = vector({{ levels.points }})
{% endfor %}
let mux_index = 0
while mux_index < {{ levels.points }}
  alter vlev dc = const.mux_levels[const.mux_index]
  ac lin 1 {{ frequency | number }} {{ frequency | number }}
{% for kind in kinds %}
{% for w in kind.widths %}
{% set tag = kind.name ~ "_" ~ loop.index0 %}
  let const.mux_off_{{ tag }}[const.mux_index] = -imag(i(vca_{{ tag }}) + i(vcb_{{ tag }})) / {{ (2 * omega) | number }}
  let const.mux_on_{{ tag }}[const.mux_index] = -imag(i(vco_{{ tag }})) / {{ omega | number }}
{% endfor %}
{% endfor %}
  tran {{ ramp.step | number }} {{ ramp.stop | number }} 0 {{ ramp.step | number }}
{% for kind in kinds %}
{% for w in kind.widths %}
{% set tag = kind.name ~ "_" ~ loop.index0 %}
  let charge = v(qi_{{ tag }}) * {{ integrator.capacitance | number }}
  let const.mux_charge_{{ tag }}[const.mux_index] = charge[length(charge) - 1] - charge[0]
{% endfor %}
{% endfor %}
  destroy all
  setplot const
  let mux_index = mux_index + 1
end
setplot new
let level = const.mux_levels
{% for vector in loop_vectors %}
let {{ vector }} = const.mux_{{ vector }}
{% endfor %}
setscale level
wrdata mux_capacitance.txt {{ capacitance_vectors | join(" ") }}
wrdata mux_charge.txt {{ charge_vectors | join(" ") }}

* overlap from the stretch of the gate ramp where the channel is off
setplot const
{% for vector in overlap_vectors %}
let mux_{{ vector }} = 0
{% endfor %}
alter vlev dc = {{ overlap.level | number }}
tran {{ ramp.step | number }} {{ ramp.stop | number }} 0 {{ ramp.step | number }}
{% for kind in kinds %}
{% for w in kind.widths %}
{% set tag = kind.name ~ "_" ~ loop.index0 %}
meas tran overlap_start_{{ tag }} find v(qi_{{ tag }}) at={{ overlap[kind.name].start | number }}
meas tran overlap_stop_{{ tag }} find v(qi_{{ tag }}) at={{ overlap[kind.name].stop | number }}
let overlap_charge_{{ tag }} = (overlap_stop_{{ tag }} - overlap_start_{{ tag }}) * {{ integrator.capacitance | number }}
{% endfor %}
{% endfor %}
{% for kind in kinds %}
meas tran overlap_gate_{{ kind.name }}_from find v(ramp_{{ kind.name }}) at={{ overlap[kind.name].start | number }}
meas tran overlap_gate_{{ kind.name }}_to find v(ramp_{{ kind.name }}) at={{ overlap[kind.name].stop | number }}
{% endfor %}
{% for vector in overlap_vectors %}
let const.mux_{{ vector }}[0] = {{ vector }}
{% endfor %}
destroy all
setplot new
let level = {{ overlap.level | number }}
{% for vector in overlap_vectors %}
let {{ vector }} = const.mux_{{ vector }}
{% endfor %}
setscale level
wrdata mux_overlap.txt {{ overlap_vectors | join(" ") }}

* noise devices
op
{% for kind in kinds %}
{% for index in kind.noise %}
{% set tag = kind.name ~ "_" ~ index %}
{% for parameter in noise_parameters %}
let noise_{{ tag }}_{{ parameter }} = @m.xn_{{ tag }}.m{{ kind.model }}[{{ parameter }}]
{% endfor %}
let noise_{{ tag }}_vds = v(na_{{ tag }}) - v(nb_{{ tag }})
{% endfor %}
{% endfor %}
wrdata mux_noise_op.txt {{ noise_op_vectors | join(" ") }}
{% for kind in kinds %}
{% for index in kind.noise %}
{% set tag = kind.name ~ "_" ~ index %}
noise v(nout_{{ tag }}) vnoise_{{ kind.name }} dec {{ noise.per_decade }} {{ noise.start | number }} {{ noise.stop | number }}
setplot previous
let sid = onoise_spectrum * onoise_spectrum
wrdata mux_noise_{{ tag }}.txt sid
{% endfor %}
{% endfor %}
.endc
.end

{{ title }}
.lib {{ library }} {{ process }}
.temp {{ temp }}
{% macro device(name, drain, gate, source, role) -%}
x{{ name }} {{ drain }} {{ gate }} {{ source }} 0 {{ devices[role].model }} w={{ devices[role].w | number }} l={{ devices[role].l | number }} nf=1
{%- endmacro %}
{% macro op(name, role, parameter) -%}
@m.x{{ name }}.m{{ devices[role].model }}[{{ parameter }}]
{%- endmacro %}

vdd vdd 0 {{ vdd | number }}
vrst vrst 0 {{ vpix | number }}

* follower, drain gate and source held by sources
vfd fd 0 {{ vdd | number }}
vfg fg 0 0
vfs fs 0 0
{{ device("follower", "fd", "fg", "fs", "follower") }}

* column bias, drain and gate held
vbd bd 0 {{ bias_vds | number }}
vbg bg 0 0
{{ device("column_bias", "bd", "bg", "0", "column_bias") }}

* row select carrying the bias current, source at the column level
vrc rc 0 0
irs 0 rd {{ ib | number }}
{{ device("row_select", "rd", "vdd", "rc", "row_select") }}

* chain of follower and row select into a forced column, at the start of settling until swept
vpix pix 0 {{ vpix | number }}
vcol col 0 0
{{ device("chain_follower", "vdd", "pix", "chain_mid", "follower") }}
{{ device("chain_row_select", "chain_mid", "vdd", "col", "row_select") }}

* slice at the operating point, reset on and the pixel at its maximum level
* The second copy has twice the widths and twice the current, so it sits at the same voltages
* and gives the slope of each capacitance against width.
{% for copy in copies %}
iref{{ copy.index }} vdd vb{{ copy.index }} {{ copy.ib | number }}
{% for name, drain, gate, source, role in copy.devices %}
x{{ name }} {{ drain }} {{ gate }} {{ source }} 0 {{ devices[role].model }} w={{ copy.widths[role] | number }} l={{ devices[role].l | number }} nf=1
{% endfor %}
{% endfor %}

* noise devices, terminals held at the slice's operating point, drain current sensed by a ccvs
{% for role in noise_roles %}
vn_{{ role }}_d n_{{ role }}_d 0 0
vn_{{ role }}_sense n_{{ role }}_d n_{{ role }}_di 0
vn_{{ role }}_g n_{{ role }}_g 0 dc 0 ac 1
vn_{{ role }}_s n_{{ role }}_s 0 0
{{ device("noise_" ~ role, "n_" ~ role ~ "_di", "n_" ~ role ~ "_g", "n_" ~ role ~ "_s", role) }}
hn_{{ role }} n_{{ role }}_out 0 vn_{{ role }}_sense 1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* slice operating point and capacitances, and the chain current at the start of settling
op
let start_current = i(vcol)
set settling_start = "$&start_current"
{% for vector, sign, name, role, quantity in capacitance_probes %}
let {{ vector }} = {{ sign }}{{ op(name, role, quantity) }}
{% endfor %}
wrdata capacitance.txt {{ capacitance_probes | map(attribute=0) | join(" ") }}

* noise devices moved to the slice's node voltages
{% for role in noise_roles %}
{% set drain, gate, source = noise_bias[role] %}
alter vn_{{ role }}_d dc = {{ drain }}
alter vn_{{ role }}_g dc = {{ gate }}
alter vn_{{ role }}_s dc = {{ source }}
{% endfor %}
op
{% for role in noise_roles %}
{% for parameter in noise_parameters %}
let noise_{{ role }}_{{ parameter }} = {{ op("noise_" ~ role, role, parameter) }}
{% endfor %}
let noise_{{ role }}_vds = v(n_{{ role }}_di) - v(n_{{ role }}_s)
{% endfor %}
wrdata noise_op.txt {{ noise_op_vectors | join(" ") }}

* drain current noise
* onoise_spectrum is a density in V/sqrt(Hz), and the ccvs turns 1 A into 1 V.
{% for role in noise_roles %}
noise v(n_{{ role }}_out) vn_{{ role }}_g dec {{ noise.per_decade }} {{ noise.start | number }} {{ noise.stop | number }}
setplot previous
let sid = onoise_spectrum * onoise_spectrum
wrdata noise_{{ role }}.txt sid
{% endfor %}

* follower Id against Vg at each source level, drain at vdd
* The gates for Ib and for the start of settling are kept as variables, since a vector of one dc plot
* is gone once the next sweep runs.
{% for level in source_levels %}
{% set index = loop.index0 %}
{% set drain = follower_vd[index] %}
alter vfs dc = {{ level | number }}
alter vfd dc = {{ vdd | number }}
alter vfg dc = 0
dc vfg {{ follower_vg.start | number }} {{ follower_vg.stop | number }} {{ follower_vg.step | number }}
let id = -i(vfd)
wrdata follower_idvg_{{ index }}.txt id
meas dc gate_settled when id={{ ib | number }}
* a small follower can fall short of the start current at the top source level, and then takes the
* sweep's top gate
let gate_start = {{ follower_vg.stop | number }}
if vecmax(id) > $settling_start
  meas dc gate_start when id=$settling_start
end
set settled_gate = "$&gate_settled"
set start_gate = "$&gate_start"
{% for point in follower_points %}
alter vfg dc = ${{ point }}_gate
dc vfd {{ drain.start | number }} {{ drain.stop | number }} {{ drain.step | number }}
let id = -i(vfd)
let gate = v(fg)
wrdata follower_idvd_{{ point }}_{{ index }}.txt id gate
{% endfor %}

{% endfor %}
* follower Id against Vg at the tail law's further levels, drain at vdd
{% for level in tail_levels %}
alter vfs dc = {{ level | number }}
alter vfd dc = {{ vdd | number }}
alter vfg dc = 0
dc vfg {{ follower_vg.start | number }} {{ follower_vg.stop | number }} {{ follower_vg.step | number }}
let id = -i(vfd)
wrdata follower_tail_idvg_{{ loop.index0 }}.txt id
{% endfor %}

* column bias gate for Ib at its reference drain level, then Id against Vds
dc vbg {{ bias_vg.start | number }} {{ bias_vg.stop | number }} {{ bias_vg.step | number }}
let id = -i(vbd)
meas dc bias_gate when id={{ ib | number }}
alter vbg dc = bias_gate
dc vbd {{ bias_vd.start | number }} {{ bias_vd.stop | number }} {{ bias_vd.step | number }}
let id = -i(vbd)
let gate = v(bg)
wrdata bias_idvd.txt id gate

* row select drop across the column levels
dc vrc {{ row_select_vcol.start | number }} {{ row_select_vcol.stop | number }} {{ row_select_vcol.step | number }}
let vds = v(rd) - v(rc)
wrdata row_select_ra.txt vds

* chain current into the column, column swept inside pixel
* gmin is lowered for this sweep only. At 1e-12 S on each junction it pulls pA out of a column
* above an off follower, which would read as a negative chain current.
option gmin=1e-15
dc vcol {{ chain_vcol.start | number }} {{ chain_vcol.stop | number }} {{ chain_vcol.step | number }} vpix {{ chain_vpix.start | number }} {{ chain_vpix.stop | number }} {{ chain_vpix.step | number }}
let current = i(vcol)
wrdata chain.txt current
.endc
.end

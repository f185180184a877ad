{{ title }}
.lib {{ library }} {{ process }}
.temp {{ temp }}

vdd vdd 0 {{ vdd | number }}

* followers of every grid size on one gate and one source, each with its own drain source
vg g 0 0
vs s 0 0
{% for size in followers %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ vdd | number }}
xfollower{{ loop.index0 }} d{{ loop.index0 }} g s 0 {{ models.follower }} w={{ size.w | number }} l={{ size.l | number }} nf=1
{% endfor %}

* chain of every follower and row select pair into one forced column
vpix pix 0 0
vcol col 0 0
{% for pair in pairs %}
vc{{ loop.index0 }} c{{ loop.index0 }} col 0
xchainf{{ loop.index0 }} vdd pix m{{ loop.index0 }} 0 {{ models.follower }} w={{ pair.follower.w | number }} l={{ pair.follower.l | number }} nf=1
xchainr{{ loop.index0 }} m{{ loop.index0 }} vdd c{{ loop.index0 }} 0 {{ models.row_select }} w={{ pair.row_select.w | number }} l={{ pair.row_select.l | number }} nf=1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* follower Id against Vg at every source level, drain at vdd
{% for level in source_levels %}
alter vs dc = {{ level | number }}
dc vg {{ follower_vg.start | number }} {{ follower_vg.stop | number }} {{ follower_vg.step | number }}
{% for size in followers %}
let id{{ loop.index0 }} = -i(vd{{ loop.index0 }})
{% endfor %}
wrdata grid_idvg_{{ loop.index0 }}.txt{% for size in followers %} id{{ loop.index0 }}{% endfor %}

{% endfor %}
* chain currents, column swept inside pixel; gmin lowered as in the final deck
alter vs dc = 0
option gmin=1e-15
dc vcol {{ chain_vcol.start | number }} {{ chain_vcol.stop | number }} {{ chain_vcol.step | number }} vpix {{ chain_vpix.start | number }} {{ chain_vpix.stop | number }} {{ chain_vpix.step | number }}
{% for pair in pairs %}
let chain{{ loop.index0 }} = i(vc{{ loop.index0 }})
{% endfor %}
wrdata grid_chain.txt{% for pair in pairs %} chain{{ loop.index0 }}{% endfor %}

.endc
.end

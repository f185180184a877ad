{{ title }}
.lib {{ library }} {{ process }}
.temp {{ temp }}

* followers of every grid size on one gate and one source, each with its own drain source
vg g 0 0
vs s 0 0
{% for size in sizes %}
vd{{ loop.index0 }} d{{ loop.index0 }} 0 {{ vdd | number }}
xfollower{{ loop.index0 }} d{{ loop.index0 }} g s 0 {{ model }} w={{ size.w | number }} l={{ size.l | number }} nf=1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
{% for level in source_levels %}

alter vs dc = {{ level | number }}
dc vg {{ follower_vg.start | number }} {{ follower_vg.stop | number }} {{ follower_vg.step | number }}
{% for size in sizes %}
let id{{ loop.index0 }} = -i(vd{{ loop.index0 }})
{% endfor %}
wrdata grid_idvg_{{ loop.index0 }}.txt{% for size in sizes %} id{{ loop.index0 }}{% endfor %}

{% endfor %}
.endc
.end

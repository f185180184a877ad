{{ title }}
.lib {{ library }} {{ section }}
.temp {{ temp }}
.option seed={{ seed }}

vdd vdd 0 {{ vdd | number }}

* independent pairs of reference and mirror at each bias size, every device its own mismatch draw
vmd md 0 {{ drain | number }}
{% for one in pairs %}
iref{{ loop.index0 }} vdd vb{{ loop.index0 }} {{ one.ib | number }}
xreference{{ loop.index0 }} vb{{ loop.index0 }} vb{{ loop.index0 }} 0 0 {{ model }} w={{ one.w | number }} l={{ one.l | number }} nf=1
vm{{ loop.index0 }} md mirror{{ loop.index0 }} 0
xmirror{{ loop.index0 }} mirror{{ loop.index0 }} vb{{ loop.index0 }} 0 0 {{ model }} w={{ one.w | number }} l={{ one.l | number }} nf=1
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
{% for one in pairs %}
let ratio{{ loop.index0 }} = i(vm{{ loop.index0 }}) / {{ one.ib | number }}
{% endfor %}
wrdata mismatch.txt{% for one in pairs %} ratio{{ loop.index0 }}{% endfor %}

.endc
.end

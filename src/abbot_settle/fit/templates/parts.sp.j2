{{ title }}
.lib {{ library }} {{ process }}
.temp {{ temp }}

vdd vdd 0 {{ vdd | number }}

* row selects carrying each grid bias current, sources on one column level
vrc rc 0 {{ select_level | number }}
{% for one in selects %}
irs{{ loop.index0 }} 0 rd{{ loop.index0 }} {{ one.ib | number }}
xselect{{ loop.index0 }} rd{{ loop.index0 }} vdd rc 0 {{ models.row_select }} w={{ one.w | number }} l={{ one.l | number }} nf=1
{% endfor %}

* mirrors, each bias size with its own reference at each grid current, drains on one level
vmd md 0 {{ bias_vds | number }}
{% for one in mirrors %}
iref{{ loop.index0 }} vdd vb{{ loop.index0 }} {{ one.ib | number }}
xreference{{ loop.index0 }} vb{{ loop.index0 }} vb{{ loop.index0 }} 0 0 {{ models.column_bias }} w={{ one.w | number }} l={{ one.l | number }} nf=1
vm{{ loop.index0 }} md mirror{{ loop.index0 }} 0
xmirror{{ loop.index0 }} mirror{{ loop.index0 }} vb{{ loop.index0 }} 0 0 {{ models.column_bias }} w={{ one.w | number }} l={{ one.l | number }} nf=1
{% endfor %}

* pixels of every follower size reset to each level, RST falling at the reset bench's edge rate; the
* source sinks the bias current into the column load
vrstgate rstgate 0 pwl(0 {{ vdd | number }} {{ reset.edge_at | number }} {{ vdd | number }} {{ (reset.edge_at + reset.edge) | number }} 0)
{% for one in pixels %}
vr{{ loop.index0 }} vr{{ loop.index0 }} 0 {{ one.level | number }}
xreset{{ loop.index0 }} vr{{ loop.index0 }} rstgate p{{ loop.index0 }} 0 {{ reset.model }} w={{ reset.w | number }} l={{ reset.l | number }} nf=1
xdiode{{ loop.index0 }} 0 p{{ loop.index0 }} {{ photodiode.model }} area={{ photodiode.area | number }} perim={{ photodiode.perimeter | number }}
xpixel{{ loop.index0 }} vdd p{{ loop.index0 }} ps{{ loop.index0 }} 0 {{ models.follower }} w={{ one.w | number }} l={{ one.l | number }} nf=1
isink{{ loop.index0 }} ps{{ loop.index0 }} 0 {{ reset.ib | number }}
cload{{ loop.index0 }} ps{{ loop.index0 }} 0 {{ reset.ccol | number }}
{% endfor %}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* operating point: row select and bias drain capacitances, reference gates
op
{% for one in selects %}
let select_csb{{ loop.index0 }} = @m.xselect{{ loop.index0 }}.m{{ models.row_select }}[capbs]
{% endfor %}
{% for one in mirrors %}
let mirror_cdb{{ loop.index0 }} = @m.xmirror{{ loop.index0 }}.m{{ models.column_bias }}[capbd]
let mirror_cgg{{ loop.index0 }} = @m.xmirror{{ loop.index0 }}.m{{ models.column_bias }}[cgg]
let mirror_gate{{ loop.index0 }} = v(vb{{ loop.index0 }})
{% endfor %}
wrdata parts_op.txt{% for one in selects %} select_csb{{ loop.index0 }}{% endfor %}{% for one in mirrors %} mirror_cdb{{ loop.index0 }} mirror_cgg{{ loop.index0 }} mirror_gate{{ loop.index0 }}{% endfor %}

* row select drop across the column levels
dc vrc {{ select_vcol.start | number }} {{ select_vcol.stop | number }} {{ select_vcol.step | number }}
{% for one in selects %}
let drop{{ loop.index0 }} = v(rd{{ loop.index0 }}) - v(rc)
{% endfor %}
wrdata parts_select.txt{% for one in selects %} drop{{ loop.index0 }}{% endfor %}

* mirrored current against the drain level
dc vmd {{ mirror_vd.start | number }} {{ mirror_vd.stop | number }} {{ mirror_vd.step | number }}
{% for one in mirrors %}
let mirror{{ loop.index0 }} = i(vm{{ loop.index0 }})
{% endfor %}
wrdata parts_mirror.txt{% for one in mirrors %} mirror{{ loop.index0 }}{% endfor %}

* pixel levels before and after RST falls, kept in the constant plot, each starting below any level a pixel
* can reach
setplot const
let kept_index = vector({{ pixels | length }})
let kept_before = vector({{ pixels | length }}) - 1e3
let kept_after = vector({{ pixels | length }}) - 1e3
tran {{ reset.step | number }} {{ reset.stop | number }} 0 {{ reset.step | number }}
{% for one in pixels %}
let before = -1e3
let after = -1e3
meas tran before find v(p{{ loop.index0 }}) at={{ reset.edge_at | number }}
meas tran after find v(p{{ loop.index0 }}) at={{ reset.stop | number }}
let const.kept_before[{{ loop.index0 }}] = before
let const.kept_after[{{ loop.index0 }}] = after
{% endfor %}
setplot new
let sample = const.kept_index
let reset_before = const.kept_before
let reset_after = const.kept_after
setscale sample
wrdata parts_reset.txt reset_before reset_after

.endc
.end

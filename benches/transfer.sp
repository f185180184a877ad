readout slice transfer bench: column bias current at the top of the swing
* The operating point comes from the design file through the netlist stage.
.include ../build/netlist/readout_slice.param.spice

xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7 readout_slice

vvdd vdd 0 {vdd}
vvrst vrst 0 {vrst}
vrst rst 0 {vdd}
vsel sel 0 {vdd}
iref vdd ibias {ibias}

* column loads, and forcing sources that are held open until the second operating point
ccol0 col0 0 {ccol}
ccol1 col1 0 {ccol}
ccol2 col2 0 {ccol}
ccol3 col3 0 {ccol}
ccol4 col4 0 {ccol}
ccol5 col5 0 {ccol}
ccol6 col6 0 {ccol}
ccol7 col7 0 {ccol}
vforce0 force0 0 0
vforce1 force1 0 0
vforce2 force2 0 0
vforce3 force3 0 0
vforce4 force4 0 0
vforce5 force5 0 0
vforce6 force6 0 0
vforce7 force7 0 0
rforce0 force0 col0 1e15
rforce1 force1 col1 1e15
rforce2 force2 col2 1e15
rforce3 force3 col3 1e15
rforce4 force4 col4 1e15
rforce5 force5 col5 1e15
rforce6 force6 col6 1e15
rforce7 force7 col7 1e15

.control
set num_threads=1
option numdgt=7

* each column settles at the level that the maximum pixel level gives it
op
let top = vector(8)
let top[0] = v(col0)
let top[1] = v(col1)
let top[2] = v(col2)
let top[3] = v(col3)
let top[4] = v(col4)
let top[5] = v(col5)
let top[6] = v(col6)
let top[7] = v(col7)

* row deselected, each column held at its own top level, the current into the bias source read
alter vsel dc = 0
let index = 0
while index < 8
  let level = top[index]
  alter vforce$&index dc = $&level
  alter rforce$&index = 1
  let index = index + 1
end
op
let current = vector(8)
let current[0] = -i(vforce0)
let current[1] = -i(vforce1)
let current[2] = -i(vforce2)
let current[3] = -i(vforce3)
let current[4] = -i(vforce4)
let current[5] = -i(vforce5)
let current[6] = -i(vforce6)
let current[7] = -i(vforce7)
let worst = vecmax(current) * 1e6
print op1.top current
echo "ibias_ua = $&worst"
.endc
.end

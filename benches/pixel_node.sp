readout slice pixel node bench: capacitance of the floating pixel node after reset, from a known charge
.include ../build/netlist/readout_slice.param.spice

* every mux channel disabled, so OUT is away from the columns
xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ 0 0 0 0 0 0 0 0 out readout_slice

vvdd vdd 0 {vdd}
vvrst vrst 0 {vrst}
vsel sel 0 {vdd}
iref vdd ibias {ibias}

* reset released at 2 us, as in the reset bench
vrst rst 0 pulse({vdd} 0 2u 2n 2n 1 2)

* 0.1 fC into the pixel node of column 0 from 3.5 us: 1 nA for 100 ns
ipix 0 xdut.pix0 pulse(0 1n 3.5u 1p 1p 100n 1)

* column loads
ccol0 col0 0 {ccol}
ccol1 col1 0 {ccol}
ccol2 col2 0 {ccol}
ccol3 col3 0 {ccol}
ccol4 col4 0 {ccol}
ccol5 col5 0 {ccol}
ccol6 col6 0 {ccol}
ccol7 col7 0 {ccol}

.control
set num_threads=1
option numdgt=7
option chgtol=1e-18 reltol=1e-4
tran 1n 4u 0 2n

* the leakage drift over the 200 ns before the charge is taken off the step it gives
meas tran pixel_early_v find v(xdut.pix0) at=3.3u
meas tran pixel_before_v find v(xdut.pix0) at=3.5u
meas tran pixel_after_v find v(xdut.pix0) at=3.7u
let charge = 1e-9 * 100e-9
let rise = (pixel_after_v - pixel_before_v) - (pixel_before_v - pixel_early_v)
let capacitance = charge / rise * 1e15
echo "pixel_cap_ff = $&capacitance"
.endc
.end

readout slice reset bench: column and pixel step when RST falls after a reset to the reset drain level
.include ../build/netlist/readout_slice.param.spice

* every mux channel disabled, so OUT is away from the columns
xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ 0 0 0 0 0 0 0 0 out readout_slice

vvdd vdd 0 {vdd}
vvrst vrst 0 {vrst}
vsel sel 0 {vdd}
iref vdd ibias {ibias}

* reset released at 2 us; the step depends on the edge time, so rst_edge comes from the row
vrst rst 0 pulse({vdd} 0 2u {rst_edge} {rst_edge} 1 2)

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

* the injected charge is under 1 fC, far below the default chgtol of 10 fC, so both
* tolerances are tightened to keep the time step fine enough across the edge
option chgtol=1e-18 reltol=1e-4
tran 1n 6u 0 2n

* levels before the edge and 1 us after it
meas tran column_before_v find v(col0) at=1.99u
meas tran column_after_v find v(col0) at=3u
meas tran pixel_before_v find v(xdut.pix0) at=1.99u
meas tran pixel_after_v find v(xdut.pix0) at=3u

* leakage drift, later window
meas tran column_early_v find v(col0) at=4u
meas tran column_late_v find v(col0) at=6u

* steps and drift are positive when the level falls
let column_step = (column_before_v - column_after_v) * 1e3
let pixel_step = (pixel_before_v - pixel_after_v) * 1e3
let column_drift = (column_early_v - column_late_v) * 1e3 / 2
echo "column_step_mv = $&column_step"
echo "pixel_step_mv = $&pixel_step"
echo "column_drift_mv_per_us = $&column_drift"
.endc
.end

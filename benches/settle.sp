readout slice settling bench: OUT from a precharged-low column through each channel, and a channel switch from the top of the swing to the bottom
.include ../build/netlist/readout_slice.param.spice

xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice

* each source's dc value sets the operating point, which gives the settled level, and its pwl drives the
* transient, whose own operating point takes the pwl's value at 0; the control block alters both
vvdd vdd 0 {vdd}
vvrst vrst 0 dc {vpix_max} pwl(0 {vpix_max} 1 {vpix_max})
vrst rst 0 {vdd}
vsel sel 0 dc {vdd} pwl(0 0 20n 0 21n {vdd})
iref vdd ibias {ibias}
ven0 en0 0 dc 0 pwl(0 0 1 0)
ven1 en1 0 dc 0 pwl(0 0 1 0)
ven2 en2 0 dc 0 pwl(0 0 1 0)
ven3 en3 0 dc 0 pwl(0 0 1 0)
ven4 en4 0 dc 0 pwl(0 0 1 0)
ven5 en5 0 dc 0 pwl(0 0 1 0)
ven6 en6 0 dc 0 pwl(0 0 1 0)
ven7 en7 0 dc 0 pwl(0 0 1 0)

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
option reltol=1e-4

* kept in the constant plot, so that every analysis reaches them
let supply = @vvdd[dc]
let pixel = @vvrst[dc]
let edge = 20.5n
let switch_edge = 2.5u
let first_window = 2.5u
let last_window = 10u
let attempt = 0
let settled = 0
let start = 0
let band = 0
let low = 0
let high = 0
let stop = 0
let window = 0
let found = 0
let time_low = 0
let time_high = 0
let worst = 0
let read = 0
let switch_read = 0
let switching = 0
let switch_on = switch_edge - 0.5n
let switch_done = switch_edge + 0.5n

* precharged low: with SEL low at the start of each transient the bias sources hold the column and OUT
* at 0 V; SEL rises at 20 ns with the channel enabled throughout
let channel = 0
while channel < 8
  set source = ven$&channel
  alter $source pwl = [ 0 $&supply 1 $&supply ]
  alter $source dc = $&supply
  op
  let settled = v(out)
  let window = first_window
  let found = 0
  let attempt = 0
  while found = 0 and attempt < 2
    let stop = edge + window
    tran 2n $&stop
    let start = v(out)[0]
    let band = (settled - start) / 2048
    let low = settled - band
    let high = settled + band
    * a failed meas leaves its vector as it was, so each starts at a time that no crossing can give
    let time_low = -1
    let time_high = -1
    * a meas that finds no crossing is an error to signoff, so each runs only where its crossing exists
    if vecmax(v(out)) > low
      meas tran time_low when v(out)=$&low cross=last
    end
    if vecmax(v(out)) > high
      meas tran time_high when v(out)=$&high cross=last
    end
    if time_low > 0 and abs(v(out)[length(v(out)) - 1] - settled) < band
      let found = 1
    else
      let window = last_window
    end
    let attempt = attempt + 1
  end
  if found = 1
    let read = read + 1
    let settling = (max(time_low, time_high) - edge) * 1e9
    echo "channel $&channel settled $&settled V from $&start V in $&settling ns"
    if settling > worst
      let worst = settling
    end
  else
    echo "channel $&channel did not settle within $&last_window s"
  end
  alter $source pwl = [ 0 0 1 0 ]
  alter $source dc = 0
  let channel = channel + 1
end
if read = 8
  echo "settling_ns = $&worst"
else
  echo "settle: $&read of 8 channels settled, so no settling_ns"
end

* channel switch: channel 0 leaves OUT at the top of the swing, both pixels fall to 0 V, and once column 7
* has fallen with them channel 7 takes over, so that only its bias source pulls OUT down
alter vsel pwl = [ 0 $&supply 1 $&supply ]
alter vvrst pwl = [ 0 $&pixel 40n $&pixel 41n 0 ]
alter vvrst dc = 0
alter ven0 pwl = [ 0 $&supply 20n $&supply 21n 0 ]
alter ven7 pwl = [ 0 0 $&switch_on 0 $&switch_done $&supply ]
alter ven7 dc = $&supply
op
let settled = v(out)
let window = first_window
let found = 0
let attempt = 0
while found = 0 and attempt < 2
  let stop = switch_edge + window
  tran 2n $&stop
  let start = -1e3
  meas tran start find v(out) at=$&switch_on
  let band = (start - settled) / 2048
  let low = settled - band
  let high = settled + band
  let time_low = -1
  let time_high = -1
  if vecmin(v(out)) < high
    meas tran time_high when v(out)=$&high cross=last
  end
  if vecmin(v(out)) < low
    meas tran time_low when v(out)=$&low cross=last
  end
  if start > -1e2 and time_high > switch_edge and abs(v(out)[length(v(out)) - 1] - settled) < band
    let found = 1
  else
    let window = last_window
  end
  let attempt = attempt + 1
end
if found = 1
  let switching = (max(time_low, time_high) - switch_edge) * 1e9
  echo "switch from channel 0 at $&start V to channel 7 at $&settled V in $&switching ns"
  echo "switch_settling_ns = $&switching"
else
  echo "settle: the channel switch did not settle within $&last_window s, so no switch_settling_ns"
end
.endc
.end

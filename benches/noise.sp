readout slice noise bench: integrated output noise at OUT from 1 Hz to 10 GHz over the gain from VRST, each channel in turn
.include ../build/netlist/readout_slice.param.spice

xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice

* the pixel held at the maximum pixel level through the reset device, the row selected
vvdd vdd 0 {vdd}
vvrst vrst 0 dc {vpix_max} ac 1
vrst rst 0 {vdd}
vsel sel 0 {vdd}
iref vdd ibias {ibias}
ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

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
* ngspice has no noise analysis with KLU, which signoff's options select
option sparse

let supply = @vvdd[dc]
let gain = 0
let total = 0
let referred = 0
let worst = 0
let read = 0
let channel = 0
while channel < 8
  set source = ven$&channel
  alter $source dc = $&supply
  * each value starts where no analysis leaves it, since a failed one keeps the old vector
  let gain = -1
  let total = -1
  ac dec 1 1 10
  let gain = mag(v(out)[0])
  noise v(out) vvrst dec 20 1 10g
  let total = onoise_total
  if gain > 0 and total > 0
    let read = read + 1
    let referred = total / gain * 1e6
    echo "channel $&channel gain $&gain output $&total V input-referred $&referred uV"
    if referred > worst
      let worst = referred
    end
  else
    echo "channel $&channel not read"
  end
  alter $source dc = 0
  let channel = channel + 1
end
if read = 8
  echo "noise_uv = $&worst"
else
  echo "noise: $&read of 8 channels read, so no noise_uv"
end
.endc
.end

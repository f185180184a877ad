readout slice transfer bench: swing, gain and mux on-resistance at OUT, and column bias current at the maximum pixel level
* The operating point comes from the design file through the netlist stage.
.include ../build/netlist/readout_slice.param.spice

xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice

* the kit's mismatch switch, 1 in a mismatch sample
.csparam mismatch = {mc_mm_switch}

vvdd vdd 0 {vdd}
* VRST's dc value, the maximum pixel level, holds the pixel in the op analyses; its pwl, at the reset
* drain level, drives the transient, whose own operating point takes the pwl's value at 0
vvrst vrst 0 dc {vpix_max} pwl(0 {vrst} 1 {vrst})
vsel sel 0 {vdd}
iref vdd ibias {ibias}

* RST is high in every dc analysis, and falls in 2 ns at 2 us in the transient, as a read leaves the pixel
vrst rst 0 pulse({vdd} 0 2u 2n 2n 1 2)

ven0 en0 0 0
ven1 en1 0 0
ven2 en2 0 0
ven3 en3 0 0
ven4 en4 0 0
ven5 en5 0 0
ven6 en6 0 0
ven7 en7 0 0

* column loads, and forcing sources on the columns and OUT that are held open until they are used
ccol0 col0 0 {ccol}
ccol1 col1 0 {ccol}
ccol2 col2 0 {ccol}
ccol3 col3 0 {ccol}
ccol4 col4 0 {ccol}
ccol5 col5 0 {ccol}
ccol6 col6 0 {ccol}
ccol7 col7 0 {ccol}
vforce0 force0 common 0
vforce1 force1 common 0
vforce2 force2 common 0
vforce3 force3 common 0
vforce4 force4 common 0
vforce5 force5 common 0
vforce6 force6 common 0
vforce7 force7 common 0
vforceout forceout common 0
vlevel common 0 0
rforce0 force0 col0 1e15
rforce1 force1 col1 1e15
rforce2 force2 col2 1e15
rforce3 force3 col3 1e15
rforce4 force4 col4 1e15
rforce5 force5 col5 1e15
rforce6 force6 col6 1e15
rforce7 force7 col7 1e15
rforceout forceout out 1e15

.control
set num_threads=1
option numdgt=7

* figures of every channel, kept in the constant plot so that each analysis can reach them
let swing = vector(8)
let spread = vector(8)
let low_end = vector(8)
let high_end = vector(8)
let pixel_top = vector(8)
let index = 0
let channel = 0
let level = 0
let stop = 0
let points = 0
let peak = 0
let floor = 0
let best = 0
let low = 0
let high = 0
let bottom = 0
let upper = 0
let smallest = 0
let largest = 0
let total = 0
let mean = 0
let supply = 0
let ron = vector(8)
let probe = 0
let resistance = 0

* bias current: each column settles with its pixel at the maximum pixel level, then, with the row
* deselected, is held there while the current into its bias source is read
op
let supply = v(vdd)
let top = vector(8)
let top[0] = v(col0)
let top[1] = v(col1)
let top[2] = v(col2)
let top[3] = v(col3)
let top[4] = v(col4)
let top[5] = v(col5)
let top[6] = v(col6)
let top[7] = v(col7)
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
let worst_current = vecmax(current) * 1e6
print op1.top current
echo "ibias_ua = $&worst_current"

* only the bias current rows read a mismatch sample, so a sample stops here
if mismatch > 0
  echo "transfer: mismatch sample, so no swing_v, gain_error_pct or ron_kohm"
  quit
end
alter vsel dc = $&supply
let index = 0
while index < 8
  alter rforce$&index = 1e15
  let index = index + 1
end

* the pixel levels once RST has fallen after a reset to the reset drain level, 1 us after the edge; a
* failed meas leaves its vector as it was, so each starts below any level a pixel can reach
option chgtol=1e-18 reltol=1e-4
tran 1n 3u 0 2n
let pixel0 = -1e3
let pixel1 = -1e3
let pixel2 = -1e3
let pixel3 = -1e3
let pixel4 = -1e3
let pixel5 = -1e3
let pixel6 = -1e3
let pixel7 = -1e3
meas tran pixel0 find v(xdut.pix0) at=3u
meas tran pixel1 find v(xdut.pix1) at=3u
meas tran pixel2 find v(xdut.pix2) at=3u
meas tran pixel3 find v(xdut.pix3) at=3u
meas tran pixel4 find v(xdut.pix4) at=3u
meas tran pixel5 find v(xdut.pix5) at=3u
meas tran pixel6 find v(xdut.pix6) at=3u
meas tran pixel7 find v(xdut.pix7) at=3u
let pixel_top[0] = pixel0
let pixel_top[1] = pixel1
let pixel_top[2] = pixel2
let pixel_top[3] = pixel3
let pixel_top[4] = pixel4
let pixel_top[5] = pixel5
let pixel_top[6] = pixel6
let pixel_top[7] = pixel7
print pixel_top
let read = 0
let index = 0
while index < 8
  if pixel_top[index] > -1e2
    let read = read + 1
  end
  let index = index + 1
end

* every later figure starts from these levels
if read < 8
  echo "transfer: $&read of 8 pixel levels read, so no swing_v, gain_error_pct or ron_kohm"
  quit
end

* the dc analyses that follow keep state from the transient, which drew 2.4 uA from VRST at ss 85 C
* in a schematic run, unless the circuit is reset
reset

* the gain is taken over 5 mV steps, so the dc solutions must hold to a few uV: at the default
* reltol of 1e-4 the gain spread on the extracted slice at ss 85 C read 10% with one solver and 2% with
* the other, and 2.0% with both at 1e-5
option reltol=1e-5

* per channel: OUT against the pixel level from 0 V to that top, through that channel; the swing runs
* over the steps around the gain's peak whose gain stays at least 90% of the peak, so each end is
* found to half a step, 2.5 mV of pixel
let channel = 0
while channel < 8
  alter ven$&channel dc = $&supply
  let stop = pixel_top[channel]
  dc vvrst 0 $&stop 5m
  let output = v(out)
  let pixel = v(vrst)
  let points = length(output)
  let gain = vector(points - 1)
  let index = 0
  while index < points - 1
    let gain[index] = (output[index + 1] - output[index]) / (pixel[index + 1] - pixel[index])
    let index = index + 1
  end
  let peak = vecmax(gain)
  let floor = 0.9 * peak
  let best = 0
  let index = 0
  while index < points - 1
    if gain[index] = peak
      let best = index
    end
    let index = index + 1
  end
  * walk out from the peak while the gain holds
  let low = best
  while low > 0
    if gain[low - 1] < floor
      break
    end
    let low = low - 1
  end
  let high = best
  while high < points - 2
    if gain[high + 1] < floor
      break
    end
    let high = high + 1
  end
  let bottom = output[low]
  let upper = output[high + 1]
  let smallest = peak
  let largest = peak
  let total = 0
  let index = low
  while index <= high
    let total = total + gain[index]
    if gain[index] < smallest
      let smallest = gain[index]
    end
    let index = index + 1
  end
  let mean = total / (high - low + 1)
  let swing[channel] = upper - bottom
  let spread[channel] = (largest - smallest) / mean * 100
  let low_end[channel] = bottom
  let high_end[channel] = upper
  echo "channel $&channel pixel top $&stop V, OUT $&bottom to $&upper V, peak gain $&peak"
  alter ven$&channel dc = 0
  let channel = channel + 1
end

* on-resistance of each channel at every 50 mV across its own swing and at its top, with the row
* deselected, every column held at the level and OUT 1 mV above it, all from one swept source
alter vsel dc = 0
let index = 0
while index < 8
  alter rforce$&index = 1m
  let index = index + 1
end
alter rforceout = 1m
let index = 0
while index < 8
  alter vforce$&index dc = 0
  let index = index + 1
end
alter vforceout dc = 1m
let channel = 0
while channel < 8
  alter ven$&channel dc = $&supply
  let bottom = low_end[channel]
  let upper = high_end[channel]
  dc vlevel $&bottom $&upper 50m
  let resistance = vecmax(1m / abs(i(vforceout)))
  let points = length(v(common))
  let index = 0
  while index < points
    if 1m / abs(i(vforceout)[index]) = resistance
      let probe = v(common)[index]
    end
    let index = index + 1
  end
  alter vlevel dc = $&upper
  op
  if 1m / abs(i(vforceout)) > resistance
    let resistance = 1m / abs(i(vforceout))
    let probe = upper
  end
  let ron[channel] = resistance
  echo "channel $&channel on-resistance at most $&resistance ohm, at $&probe V"
  alter ven$&channel dc = 0
  let channel = channel + 1
end
let worst_ron = vecmax(ron) / 1e3
echo "ron_kohm = $&worst_ron"

let worst_swing = vecmin(swing)
let worst_spread = vecmax(spread)
echo "swing_v = $&worst_swing"
echo "gain_error_pct = $&worst_spread"
.endc
.end

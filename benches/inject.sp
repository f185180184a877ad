readout slice charge-injection bench: the step on OUT when EN falls, at three levels on all eight channels
.include ../build/netlist/readout_slice.param.spice

xdut vdd 0 vrst rst sel ibias col0 col1 col2 col3 col4 col5 col6 col7
+ en0 en1 en2 en3 en4 en5 en6 en7 out readout_slice

* one transient carries every edge: the pixels step up through three levels, held by RST, to the
* maximum pixel level, and at each level the channels are enabled in turn; stepping upward lets the
* follower, not the bias current, carry the column and OUT to the next level
.param slot=1.8u on=1.5u start=1u edge=1n
.param period={start + 8 * slot}
vvdd vdd 0 {vdd}
vvrst vrst 0 pwl(0 0 {period} 0 {period + 100n} {vpix_max / 2} {2 * period} {vpix_max / 2} {2 * period + 100n} {vpix_max})
vrst rst 0 {vdd}
vsel sel 0 {vdd}
iref vdd ibias {ibias}
ven0 en0 0 pulse(0 {vdd} {start + 0 * slot} {edge} {edge} {on} {period})
ven1 en1 0 pulse(0 {vdd} {start + 1 * slot} {edge} {edge} {on} {period})
ven2 en2 0 pulse(0 {vdd} {start + 2 * slot} {edge} {edge} {on} {period})
ven3 en3 0 pulse(0 {vdd} {start + 3 * slot} {edge} {edge} {on} {period})
ven4 en4 0 pulse(0 {vdd} {start + 4 * slot} {edge} {edge} {on} {period})
ven5 en5 0 pulse(0 {vdd} {start + 5 * slot} {edge} {edge} {on} {period})
ven6 en6 0 pulse(0 {vdd} {start + 6 * slot} {edge} {edge} {on} {period})
ven7 en7 0 pulse(0 {vdd} {start + 7 * slot} {edge} {edge} {on} {period})

ccol0 col0 0 {ccol}
ccol1 col1 0 {ccol}
ccol2 col2 0 {ccol}
ccol3 col3 0 {ccol}
ccol4 col4 0 {ccol}
ccol5 col5 0 {ccol}
ccol6 col6 0 {ccol}
ccol7 col7 0 {ccol}

* OUT starts below the lowest level, so the first channel charges it upward
.ic v(out)=0

.control
set num_threads=1
option numdgt=7
* reltol 1e-5 with chgtol 1e-18 moved no step by more than 1 uV in a schematic run at ss 85 C
option reltol=1e-4
* a 20 ns step ceiling moved no edge's step by more than 4 uV from a 2 ns one on the extracted slice
* at ss 85 C, in a fifth of the time
tran 20n 46.2u

let slot = 1.8u
let on = 1.5u
let start = 1u
let period = start + 8 * slot
let worst = 0
let read = 0
let level = 0
while level < 3
  let channel = 0
  while channel < 8
    let fall = level * period + start + channel * slot + on + 1n
    let before = fall - 10n
    let after = fall + 200n
    * a failed meas leaves its vector as it was, so each starts below any level OUT can reach
    let held_before = -1e3
    let held_after = -1e3
    meas tran held_before find v(out) at=$&before
    meas tran held_after find v(out) at=$&after
    if held_before > -1e2 and held_after > -1e2
      let read = read + 1
      let step = (held_after - held_before) * 1e3
      let size = abs(step)
      echo "edge level $&level channel $&channel before $&held_before V step $&step mV"
      if size > worst
        let worst = size
      end
    else
      echo "edge level $&level channel $&channel not read"
    end
    let channel = channel + 1
  end
  let level = level + 1
end
if read = 24
  echo "pedestal_mv = $&worst"
else
  echo "inject: $&read of 24 edges read, so no pedestal_mv"
end
.endc
.end

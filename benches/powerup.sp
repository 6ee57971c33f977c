firth-ladder power-up with reset held, then a supply step with the buffer on
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include selects.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
* Each case below rewrites the supply and bias waveforms. The operating point of a transient takes a source's dc
* value, so each case sets it to the waveform's start, and the corner's levels are read from sources of their own.
vsup vdd 0 dc 0 pwl(0 0 1u {vdd})
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 ibias pwl(0 {ibias} 1u {ibias})
von on 0 0
vhiz hiz 0 0
vsupply_level supply_level 0 {vdd}
vbias_level bias_level 0 {ibias}

* DAC AND LOAD
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias on hiz out vdd 0 firth_ladder
rload out 0 10k
cload out 0 20p

.options klu

.control
let vdd_level = @vsupply_level[dc]
let bias = @vbias_level[dc]

* POWER-UP
* Reset held and every select at 0. The bias is present from the start, or arrives 200 ns after the ramp with a
* 100 ns edge. Each case is watched until 500 ns after the ramp or the bias, whichever is later. A failed meas keeps
* its old value, so each case's peak starts from 1 V, which fails the row.
compose ramps values 1u 1u 10u 10u
compose late values 0 1 0 1
let peaks = vector(4) * 0
let i = 0
while i < 4
  let ramp = ramps[i]
  let arrive = ramp + 200n
  let arrive_end = arrive + 100n
  let stop = ramp + 500n
  alter vsup dc = 0
  alter @vsup[pwl] = [ 0 0 $&ramp $&vdd_level ]
  if late[i]
    alter @ibias[pwl] = [ 0 0 $&arrive 0 $&arrive_end $&bias ]
    let stop = arrive + 500n
  else
    alter @ibias[pwl] = [ 0 $&bias 1 $&bias ]
  end
  let step = ramp / 200
  tran $&step $&stop 0 $&step
  let case_peak = 1
  meas tran case_peak max v(out)
  let peaks[i] = case_peak
  destroy
  let i = i + 1
end
let peak_1us_mv = peaks[0] * 1e3
let peak_1us_late_mv = peaks[1] * 1e3
let peak_10us_mv = peaks[2] * 1e3
let peak_10us_late_mv = peaks[3] * 1e3
print peak_1us_mv peak_1us_late_mv peak_10us_mv peak_10us_late_mv
let powerup_ramps_mv = vecmax(peaks) * 1e3
print powerup_ramps_mv

* SUPPLY STEP
* On at code 1023, high range, with the bias present. The supply steps to the other end of its range and back
* with 1 us edges: to 1.62 V, or to 1.98 V from a corner at 1.62 V.
alter @ibias[pwl] = [ 0 $&bias 1 $&bias ]
alter von dc = $&vdd_level
let code = 1023
let low = 0
source benches/setcode.ngs
let vdd_step = 1.62
if vdd_level < 1.63
  let vdd_step = 1.98
end
alter vsup dc = $&vdd_level
alter @vsup[pwl] = [ 0 $&vdd_level 1u $&vdd_level 2u $&vdd_step 4u $&vdd_step 5u $&vdd_level ]
tran 100n 6u 0 100n
meas tran level_before find v(out) at=1u
meas tran step_high max v(out) from=1u to=6u
meas tran step_low min v(out) from=1u to=6u
let lsb = 2 * (@vpos[dc] - @vneg[dc]) / 1024
let supply_step_lsb = max(step_high - level_before, level_before - step_low) / lsb
print supply_step_lsb
.endc
.end

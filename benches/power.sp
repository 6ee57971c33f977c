firth-ladder supply, reference and bias power
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include power_stimulus.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 {vdd}
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 bias_source {ibias}
vbias bias_source ibias 0
von on 0 {vdd}
vhiz hiz 0 pwl(0 0 1 0)

* PIN PROBES
* Idle through the six on states and the off current's window. The switch closes the pin onto vpin in the
* high-impedance states only.
iprobe 0 out pwl(0 0 1 0)
vpin pin_drive 0 pwl(0 0 1 0)
spin out pin_drive pin_close 0 pin_switch
vpin_close pin_close 0 pwl(0 0 1 0)
.model pin_switch sw vt=0.5 vh=0 ron=1 roff=1e15

* DAC, LOAD CAPACITANCE ONLY
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias on hiz out vdd 0 firth_ladder
cload out 0 20p

* STATES
* One transient holds the six codes in turn, so only its first point is an operating point. Each state is averaged
* from 1 us after its edge, when the buffer has settled.
.tran 100n {power_end}

* KLU halves the run time on the extracted array, with the same figures.
.options klu

.control
run
let delivered = -v(vdd)*i(vsup) - v(refp_source)*i(vpos) - v(refn_source)*i(vneg) + v(ibias)*i(vbias)
let watts = vector(6) * 0
let i = 0
while i < 6
  let start = i * 3e-6 + 1e-6
  let stop = (i + 1) * 3e-6
  meas tran state_watts avg delivered from=$&start to=$&stop
  let watts[i] = state_watts
  let i = i + 1
end

let p_mw = vecmax(watts) * 1e3
let p_code0_high_mw = watts[0] * 1e3
let p_code512_high_mw = watts[1] * 1e3
let p_code1023_high_mw = watts[2] * 1e3
let p_code0_low_mw = watts[3] * 1e3
let p_code512_low_mw = watts[4] * 1e3
let p_code1023_low_mw = watts[5] * 1e3
print p_code0_high_mw p_code512_high_mw p_code1023_high_mw p_code0_low_mw p_code512_low_mw p_code1023_low_mw
print p_mw

* OFF
* The controller puts every select at 0 when off, which the walk's first state holds for this whole run. The off
* state starts from its own operating point, because a step from on could leave nanoamps of gate charging in its
* window (not measured), against an off current of about 1 nA at tt. The bias source still drives its 10 uA, to vss.
* From 3 us, 100 uA into the held pin gives the held resistance.
alter von dc = 0
alter @iprobe[pwl] = [ 0 0 3u 0 3.01u 100u ]
tran 100n 4u
meas tran vdd_amps avg i(vsup) from=1u to=3u
meas tran vrefp_amps avg i(vpos) from=1u to=3u
meas tran vrefn_amps avg i(vneg) from=1u to=3u
meas tran out_volts avg v(out) from=1u to=3u
meas tran held_volts avg v(out) from=3.5u to=4u
let off_vdd_na = -vdd_amps * 1e9
let off_vrefp_na = -vrefp_amps * 1e9
let off_vrefn_na = -vrefn_amps * 1e9
let off_current_ua = (abs(vdd_amps) + abs(vrefp_amps) + abs(vrefn_amps)) * 1e6
let off_out_mv = out_volts * 1e3
let hold_ohm = held_volts / 100u
print off_vdd_na off_vrefp_na off_vrefn_na off_out_mv
print off_current_ua hold_ohm

* HIGH IMPEDANCE
* The pin driven to 0 V, then to vdd, each from its own operating point, because a step of the pin couples through
* the Miller capacitor into a plate that its weak pull-up takes microseconds to restore.
* Each transient makes a plot of its own, so the loop's vectors are kept in the constants plot. A failed meas keeps
* its old value, so each starts from 1 A, which fails the row.
setplot const
let vdd_level = @vsup[dc]
alter @iprobe[pwl] = [ 0 0 1 0 ]
alter @vhiz[pwl] = [ 0 $&vdd_level 1 $&vdd_level ]
alter @vpin_close[pwl] = [ 0 1 1 1 ]
let leak = vector(2)
compose pin_levels values 0 $&vdd_level
let i = 0
while i < 2
  let level = pin_levels[i]
  alter @vpin[pwl] = [ 0 $&level 1 $&level ]
  tran 100n 1u
  let pin_amps = 1
  meas tran pin_amps avg i(vpin) from=0.5u to=1u
  let leak[i] = -pin_amps
  let i = i + 1
end
let leak_0v_na = leak[0] * 1e9
let leak_vdd_na = leak[1] * 1e9
let off_leakage_ua = vecmax(abs(leak)) * 1e6
print leak_0v_na leak_vdd_na
print off_leakage_ua
.endc
.end

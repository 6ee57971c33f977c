firth-ladder buffer loop gain and step overshoot at 0.3, 0.8 and 1.3 V out

.param vdd=1.8 ibias=10u
.param rsum=5k rwire=200 cwire=50f
.param vlow=0.15 vmid=0.4 vhigh=0.65 vstep=0.125 tedge=20n

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/buffer.spice

vdd vdd 0 {vdd}

* OPEN LOOPS, ONE PER OUTPUT LEVEL
* The cut lies inside the buffer, so this copy repeats its feedback network and
* opens it between out and the top of Rf. vinj and iinj carry no DC and keep
* the closed-loop operating point.
.subckt probed_buffer level out ibias vdd vss rsum=5k rwire=200 cwire=50f
rsum level sum {rsum}
rwire sum inp {rwire}
cwire inp vss {cwire}
xamp inp inn out ibias vdd vss vdd vss opamp
vinj fb out dc 0 ac 0
iinj vss out dc 0 ac 0
xrf1 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf2 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf3 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf4 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf5 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf6 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf7 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf8 fb tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg1 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg2 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg3 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg4 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg5 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg6 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg7 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg8 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_rf tap vdd inn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xsw_rg inn vdd base vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58
xcf fb tap sky130_fd_pr__cap_mim_m3_1 w=22 l=22
rload out vss 10k
cload out vss 20p
.ends probed_buffer

vlevel_0v3 level_0v3 0 {vlow}
vlevel_0v8 level_0v8 0 {vmid}
vlevel_1v3 level_1v3 0 {vhigh}
ibias_0v3 vdd ibias_0v3 {ibias}
ibias_0v8 vdd ibias_0v8 {ibias}
ibias_1v3 vdd ibias_1v3 {ibias}
xloop_0v3 level_0v3 out_0v3 ibias_0v3 vdd 0 probed_buffer rsum={rsum} rwire={rwire} cwire={cwire}
xloop_0v8 level_0v8 out_0v8 ibias_0v8 vdd 0 probed_buffer rsum={rsum} rwire={rwire} cwire={cwire}
xloop_1v3 level_1v3 out_1v3 ibias_1v3 vdd 0 probed_buffer rsum={rsum} rwire={rwire} cwire={cwire}

* CLOSED LOOPS FOR THE STEPS
* 250 mV output steps with 20 ns edges: down onto 0.3 V, up onto 0.8 V and
* back down onto it, up onto 1.3 V.
vstep_0v3 step_0v3 0 pwl(0 {vlow+vstep} 1u {vlow+vstep} {1u+tedge} {vlow})
vstep_0v8 step_0v8 0 pwl(0 {vmid-vstep} 1u {vmid-vstep} {1u+tedge} {vmid} 4u {vmid} {4u+tedge} {vmid+vstep} 7u {vmid+vstep} {7u+tedge} {vmid})
vstep_1v3 step_1v3 0 pwl(0 {vhigh-vstep} 1u {vhigh-vstep} {1u+tedge} {vhigh})
ibias_step_0v3 vdd ibias_step_0v3 {ibias}
ibias_step_0v8 vdd ibias_step_0v8 {ibias}
ibias_step_1v3 vdd ibias_step_1v3 {ibias}
rsum_0v3 step_0v3 sum_0v3 {rsum}
rsum_0v8 step_0v8 sum_0v8 {rsum}
rsum_1v3 step_1v3 sum_1v3 {rsum}
rwire_0v3 sum_0v3 in_0v3 {rwire}
rwire_0v8 sum_0v8 in_0v8 {rwire}
rwire_1v3 sum_1v3 in_1v3 {rwire}
cwire_0v3 in_0v3 0 {cwire}
cwire_0v8 in_0v8 0 {cwire}
cwire_1v3 in_1v3 0 {cwire}
xbuf_0v3 in_0v3 vout_0v3 ibias_step_0v3 vdd 0 vdd 0 buffer
xbuf_0v8 in_0v8 vout_0v8 ibias_step_0v8 vdd 0 vdd 0 buffer
xbuf_1v3 in_1v3 vout_1v3 ibias_step_1v3 vdd 0 vdd 0 buffer
rload_0v3 vout_0v3 0 10k
rload_0v8 vout_0v8 0 10k
rload_1v3 vout_1v3 0 10k
cload_0v3 vout_0v3 0 20p
cload_0v8 vout_0v8 0 20p
cload_1v3 vout_1v3 0 20p

.control
set num_threads=1
save out_0v3 out_0v8 out_1v3 xloop_0v3.fb xloop_0v8.fb xloop_1v3.fb
save v.xloop_0v3.vinj#branch v.xloop_0v8.vinj#branch v.xloop_1v3.vinj#branch
save vout_0v3 vout_0v8 vout_1v3
op

* VOLTAGE INJECTION
alter @v.xloop_0v3.vinj[acmag] = 1
alter @v.xloop_0v8.vinj[acmag] = 1
alter @v.xloop_1v3.vinj[acmag] = 1
ac dec 40 10 10g
set voltage_plot = $curplot

* CURRENT INJECTION
alter @v.xloop_0v3.vinj[acmag] = 0
alter @v.xloop_0v8.vinj[acmag] = 0
alter @v.xloop_1v3.vinj[acmag] = 0
alter @i.xloop_0v3.iinj[acmag] = 1
alter @i.xloop_0v8.iinj[acmag] = 1
alter @i.xloop_1v3.iinj[acmag] = 1
ac dec 40 10 10g

* LOOP GAIN
* Middlebrook's combination of the two injections, T = (Tv Ti - 1)/(Tv + Ti + 2).
* Ti is the driver-side current over the current that enters Rf.
foreach level 0v3 0v8 1v3
  let tv = -{$voltage_plot}.v(out_{$level})/{$voltage_plot}.v(xloop_{$level}.fb)
  let ifb = -v.xloop_{$level}.vinj#branch
  let ti = (1 - ifb)/ifb
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let gain_{$level} = db(loop)
  let phase_{$level} = 180/pi*cph(loop)
end

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_0v3 phase_0v3 gain_0v8 phase_0v8 gain_1v3 phase_1v3

* MARGINS
* Open-loop gain is the loop gain at 10 Hz over the feedback factor of 1/2.
foreach level 0v3 0v8 1v3
  meas ac fc_{$level}_hz when gain_{$level}=0 fall=1
  meas ac phase_{$level}_at_fc find phase_{$level} when gain_{$level}=0 fall=1
  meas ac f180_{$level}_hz when phase_{$level}=-180 fall=1
  meas ac gain_{$level}_at_f180 find gain_{$level} when phase_{$level}=-180 fall=1
  let pm_{$level}_deg = 180 + phase_{$level}_at_fc
  let gm_{$level}_db = -gain_{$level}_at_f180
  let fc_{$level}_mhz = fc_{$level}_hz/1e6
  let loop_{$level}_db = gain_{$level}[0]
  let a0_{$level}_db = gain_{$level}[0] + 20*log10(2)
end
let pm_deg = pm_0v3_deg
if pm_0v8_deg < pm_deg
  let pm_deg = pm_0v8_deg
end
if pm_1v3_deg < pm_deg
  let pm_deg = pm_1v3_deg
end
echo "pm_deg = $&pm_deg"
foreach level 0v3 0v8 1v3
  let value = pm_{$level}_deg
  echo "pm_{$level}_deg = $&value"
  let value = gm_{$level}_db
  echo "gm_{$level}_db = $&value"
  let value = fc_{$level}_mhz
  echo "fc_{$level}_mhz = $&value"
  let value = loop_{$level}_db
  echo "loop_{$level}_db = $&value"
  let value = a0_{$level}_db
  echo "a0_{$level}_db = $&value"
end

* STEPS
tran 2n 10u
meas tran peak_0v3 min v(vout_0v3) from=1u to=3.9u
meas tran final_0v3 avg v(vout_0v3) from=3.5u to=3.9u
meas tran peak_0v8_up max v(vout_0v8) from=1u to=3.9u
meas tran final_0v8_up avg v(vout_0v8) from=3.5u to=3.9u
meas tran peak_0v8_down min v(vout_0v8) from=7u to=9.9u
meas tran final_0v8_down avg v(vout_0v8) from=9.5u to=9.9u
meas tran peak_1v3 max v(vout_1v3) from=1u to=3.9u
meas tran final_1v3 avg v(vout_1v3) from=3.5u to=3.9u
let overshoot_0v3_mv = 1000*(final_0v3 - peak_0v3)
let overshoot_0v8_up_mv = 1000*(peak_0v8_up - final_0v8_up)
let overshoot_0v8_down_mv = 1000*(final_0v8_down - peak_0v8_down)
let overshoot_1v3_mv = 1000*(peak_1v3 - final_1v3)
echo "overshoot_0v3_mv = $&overshoot_0v3_mv"
echo "overshoot_0v8_up_mv = $&overshoot_0v8_up_mv"
echo "overshoot_0v8_down_mv = $&overshoot_0v8_down_mv"
echo "overshoot_1v3_mv = $&overshoot_1v3_mv"
.endc
.end

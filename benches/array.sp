firth-ladder resistor array alone: span ratio of the two ranges at the summing node
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/dac_array.spice
.include ../spice/buffer.spice
.include array_stimulus.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 {vdd}
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 ibias {ibias}

* ARRAY
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn sum vdd 0 dac_array

* NEXT STAGE
* The wire estimate of spice/firth_ladder.spice and the buffer with its pin load. The buffer is held off: its input
* pair's gates load the summing node all the same, the span ratio reads the same to twelve digits (tt, sample 1),
* and the operating point takes about a third of the iterations.
rwire_sum sum sum_in 20
cwire_sum sum_in 0 45f
xbuffer sum_in out ibias 0 0 vdd 0 buffer
rload out 0 10k
cload out 0 20p

* WALK
* One transient holds code 0 and code 1023 of each range in turn, so only its first point is an operating point.
* Each level is read 10 ns before its hold ends.
.save v(sum)
.options xmu=0.3 klu
.tran 200n {array_end}

.control
set numdgt=12
run
meas tran sum_code0_high find v(sum) at=1.99u
meas tran sum_code1023_high find v(sum) at=3.99u
meas tran sum_code1023_low find v(sum) at=5.99u
meas tran sum_code0_low find v(sum) at=7.99u
let span_ratio = (sum_code1023_low - sum_code0_low) / (sum_code1023_high - sum_code0_high)
print sum_code0_high sum_code1023_high sum_code0_low sum_code1023_low
print span_ratio
.endc
.end

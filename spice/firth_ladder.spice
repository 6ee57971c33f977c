* firth-ladder core: resistor array and gain-2 buffer
.include dac_array.spice
.include buffer.spice

.subckt firth_ladder
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias on hiz out vdd vss

xarray
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn sum vdd vss dac_array

xbuffer sum_in out ibias on hiz vdd vss buffer

* WIRE ESTIMATES
* These stand in for routing until the top level is drawn, and go when it is extracted.
rwire_sum sum sum_in 20                $ 300 um of met2 from the array centre to the buffer
cwire_sum sum_in vss 45f               $ same run, 0.15 fF/um
cwire_out out vss 30f                  $ buffer output to the pin

.ends firth_ladder

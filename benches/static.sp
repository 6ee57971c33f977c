firth-ladder static linearity at the major transitions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include static_stimulus.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 {vdd}
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 ibias {ibias}
von on 0 {vdd}
vhiz hiz 0 0

* DAC AND LOAD
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias on hiz out vdd 0 firth_ladder
rload out 0 10k
cload out 0 20p

* WALK
* One transient holds each code in turn, so only its first point needs an operating point. xmu below 0.5 damps
* the ringing that long trapezoidal steps leave on a held level. KLU halves the run time on the extracted array
* and gives the same levels within 1e-8 LSB. trtol=20 takes about a fifth fewer steps, with every held level within
* 8e-5 LSB of the default's (tt sample 1, and slow_cold without mismatch).
.save v(out)
.options xmu=0.3 klu trtol=20
.tran 200n {static_end}

.control
set wr_singlescale
run
wrdata static.txt v(out)
.endc
.end

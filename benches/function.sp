firth-ladder whole circuit from power-up through a code walk, controller in co-simulation
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include dac_ctrl_drive.inc
.include function_stimulus.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 pwl(0 0 10u {vdd})
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 ibias {ibias}

* CONTROLLER
vhiz hiz 0 0
xlogic clk rst_n en low_range hiz code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ on out_hiz vdd 0 dac_ctrl_drive

* DAC AND LOAD
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias on out_hiz out vdd 0 firth_ladder
rload out 0 10k
cload out 0 20p

.save v(out)
.tran 10n 130u 0 50n

* KLU halves the run time on the extracted array, with the same figures.
.options klu

.control
set wr_singlescale
run
wrdata function.txt v(out)
.endc
.end

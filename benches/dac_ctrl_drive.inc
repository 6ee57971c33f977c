.subckt dac_ctrl_drive clk rst_n en low_range hiz
+ code0 code1 code2 code3 code4 code5 code6 code7 code8 code9
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ on out_hiz vdd vss

* INPUT BRIDGES
ainput [
+ %vd(hiz vss) %vd(code9 vss) %vd(code8 vss) %vd(code7 vss) %vd(code6 vss)
+ %vd(code5 vss) %vd(code4 vss) %vd(code3 vss) %vd(code2 vss) %vd(code1 vss)
+ %vd(code0 vss) %vd(low_range vss) %vd(en vss) %vd(rst_n vss) %vd(clk vss) ]
+ [ d_hiz d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_low_range d_en d_rst_n d_clk ] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p

* CONTROLLER
* d_cosim hands the first node of a list to the top bit of the vector, so
* din[14] (hiz) and dout_high[22] (out_hiz) come first. The delay is near the
* clock-to-output time of sky130_fd_sc_hd__dfrtp_1 at tt.
acontroller
+ [ d_hiz d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_low_range d_en d_rst_n d_clk ]
+ [
+ d_out_hiz d_on d_bit_b5 d_bit_b4 d_bit_b3 d_bit_b2 d_bit_b1 d_bit_b0 d_bit_a5 d_bit_a4
+ d_bit_a3 d_bit_a2 d_bit_a1 d_bit_a0 d_seg_b15 d_seg_b14 d_seg_b13 d_seg_b12
+ d_seg_b11 d_seg_b10 d_seg_b9 d_seg_b8 d_seg_b7 d_seg_b6 d_seg_b5 d_seg_b4
+ d_seg_b3 d_seg_b2 d_seg_b1 d_seg_a15 d_seg_a14 d_seg_a13 d_seg_a12 d_seg_a11
+ d_seg_a10 d_seg_a9 d_seg_a8 d_seg_a7 d_seg_a6 d_seg_a5 d_seg_a4 d_seg_a3
+ d_seg_a2 d_seg_a1 ] controller
.model controller d_cosim simulation="$ROOT/build/cosim/dac_ctrl_cosim.so" delay=0.3n

* OUTPUT BRIDGES
* The high level is the vdd parameter, not the vdd node, so a bench that ramps
* the supply must hold rst_n low until the ramp ends.
aoutput [
+ d_out_hiz d_on d_bit_b5 d_bit_b4 d_bit_b3 d_bit_b2 d_bit_b1 d_bit_b0 d_bit_a5 d_bit_a4
+ d_bit_a3 d_bit_a2 d_bit_a1 d_bit_a0 d_seg_b15 d_seg_b14 d_seg_b13 d_seg_b12
+ d_seg_b11 d_seg_b10 d_seg_b9 d_seg_b8 d_seg_b7 d_seg_b6 d_seg_b5 d_seg_b4
+ d_seg_b3 d_seg_b2 d_seg_b1 d_seg_a15 d_seg_a14 d_seg_a13 d_seg_a12 d_seg_a11
+ d_seg_a10 d_seg_a9 d_seg_a8 d_seg_a7 d_seg_a6 d_seg_a5 d_seg_a4 d_seg_a3
+ d_seg_a2 d_seg_a1 ]
+ [
+ %vd(q_out_hiz vss) %vd(q_on vss) %vd(q_bit_b5 vss) %vd(q_bit_b4 vss) %vd(q_bit_b3 vss) %vd(q_bit_b2 vss)
+ %vd(q_bit_b1 vss) %vd(q_bit_b0 vss) %vd(q_bit_a5 vss) %vd(q_bit_a4 vss)
+ %vd(q_bit_a3 vss) %vd(q_bit_a2 vss) %vd(q_bit_a1 vss) %vd(q_bit_a0 vss)
+ %vd(q_seg_b15 vss) %vd(q_seg_b14 vss) %vd(q_seg_b13 vss) %vd(q_seg_b12 vss)
+ %vd(q_seg_b11 vss) %vd(q_seg_b10 vss) %vd(q_seg_b9 vss) %vd(q_seg_b8 vss)
+ %vd(q_seg_b7 vss) %vd(q_seg_b6 vss) %vd(q_seg_b5 vss) %vd(q_seg_b4 vss)
+ %vd(q_seg_b3 vss) %vd(q_seg_b2 vss) %vd(q_seg_b1 vss) %vd(q_seg_a15 vss)
+ %vd(q_seg_a14 vss) %vd(q_seg_a13 vss) %vd(q_seg_a12 vss) %vd(q_seg_a11 vss)
+ %vd(q_seg_a10 vss) %vd(q_seg_a9 vss) %vd(q_seg_a8 vss) %vd(q_seg_a7 vss)
+ %vd(q_seg_a6 vss) %vd(q_seg_a5 vss) %vd(q_seg_a4 vss) %vd(q_seg_a3 vss)
+ %vd(q_seg_a2 vss) %vd(q_seg_a1 vss) ] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n

* FLIP-FLOP DRIVE
r_seg_a1 q_seg_a1 seg_a1 2k
r_seg_a2 q_seg_a2 seg_a2 2k
r_seg_a3 q_seg_a3 seg_a3 2k
r_seg_a4 q_seg_a4 seg_a4 2k
r_seg_a5 q_seg_a5 seg_a5 2k
r_seg_a6 q_seg_a6 seg_a6 2k
r_seg_a7 q_seg_a7 seg_a7 2k
r_seg_a8 q_seg_a8 seg_a8 2k
r_seg_a9 q_seg_a9 seg_a9 2k
r_seg_a10 q_seg_a10 seg_a10 2k
r_seg_a11 q_seg_a11 seg_a11 2k
r_seg_a12 q_seg_a12 seg_a12 2k
r_seg_a13 q_seg_a13 seg_a13 2k
r_seg_a14 q_seg_a14 seg_a14 2k
r_seg_a15 q_seg_a15 seg_a15 2k
r_seg_b1 q_seg_b1 seg_b1 2k
r_seg_b2 q_seg_b2 seg_b2 2k
r_seg_b3 q_seg_b3 seg_b3 2k
r_seg_b4 q_seg_b4 seg_b4 2k
r_seg_b5 q_seg_b5 seg_b5 2k
r_seg_b6 q_seg_b6 seg_b6 2k
r_seg_b7 q_seg_b7 seg_b7 2k
r_seg_b8 q_seg_b8 seg_b8 2k
r_seg_b9 q_seg_b9 seg_b9 2k
r_seg_b10 q_seg_b10 seg_b10 2k
r_seg_b11 q_seg_b11 seg_b11 2k
r_seg_b12 q_seg_b12 seg_b12 2k
r_seg_b13 q_seg_b13 seg_b13 2k
r_seg_b14 q_seg_b14 seg_b14 2k
r_seg_b15 q_seg_b15 seg_b15 2k
r_bit_a0 q_bit_a0 bit_a0 2k
r_bit_a1 q_bit_a1 bit_a1 2k
r_bit_a2 q_bit_a2 bit_a2 2k
r_bit_a3 q_bit_a3 bit_a3 2k
r_bit_a4 q_bit_a4 bit_a4 2k
r_bit_a5 q_bit_a5 bit_a5 2k
r_bit_b0 q_bit_b0 bit_b0 2k
r_bit_b1 q_bit_b1 bit_b1 2k
r_bit_b2 q_bit_b2 bit_b2 2k
r_bit_b3 q_bit_b3 bit_b3 2k
r_bit_b4 q_bit_b4 bit_b4 2k
r_bit_b5 q_bit_b5 bit_b5 2k
r_on q_on on 2k
r_out_hiz q_out_hiz out_hiz 2k
.ends

.include sw_half.spice

.subckt dac_array seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15 seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15 bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5 bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn sum vdd vss

* UNARY SEGMENTS
xunit_seg_a1 sum x_seg_a1 vss sky130_fd_pr__res_high_po w=0.69 l=340 $ unit R_U, about 160 kOhm at tt
xsw_seg_a1 seg_a1 vrefp vrefn x_seg_a1 vdd vss sw_half fingers=2
xunit_seg_b1 sum x_seg_b1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b1 seg_b1 vrefp vrefn x_seg_b1 vdd vss sw_half fingers=2
xunit_seg_a2 sum x_seg_a2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a2 seg_a2 vrefp vrefn x_seg_a2 vdd vss sw_half fingers=2
xunit_seg_b2 sum x_seg_b2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b2 seg_b2 vrefp vrefn x_seg_b2 vdd vss sw_half fingers=2
xunit_seg_a3 sum x_seg_a3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a3 seg_a3 vrefp vrefn x_seg_a3 vdd vss sw_half fingers=2
xunit_seg_b3 sum x_seg_b3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b3 seg_b3 vrefp vrefn x_seg_b3 vdd vss sw_half fingers=2
xunit_seg_a4 sum x_seg_a4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a4 seg_a4 vrefp vrefn x_seg_a4 vdd vss sw_half fingers=2
xunit_seg_b4 sum x_seg_b4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b4 seg_b4 vrefp vrefn x_seg_b4 vdd vss sw_half fingers=2
xunit_seg_a5 sum x_seg_a5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a5 seg_a5 vrefp vrefn x_seg_a5 vdd vss sw_half fingers=2
xunit_seg_b5 sum x_seg_b5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b5 seg_b5 vrefp vrefn x_seg_b5 vdd vss sw_half fingers=2
xunit_seg_a6 sum x_seg_a6 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a6 seg_a6 vrefp vrefn x_seg_a6 vdd vss sw_half fingers=2
xunit_seg_b6 sum x_seg_b6 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b6 seg_b6 vrefp vrefn x_seg_b6 vdd vss sw_half fingers=2
xunit_seg_a7 sum x_seg_a7 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a7 seg_a7 vrefp vrefn x_seg_a7 vdd vss sw_half fingers=2
xunit_seg_b7 sum x_seg_b7 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b7 seg_b7 vrefp vrefn x_seg_b7 vdd vss sw_half fingers=2
xunit_seg_a8 sum x_seg_a8 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a8 seg_a8 vrefp vrefn x_seg_a8 vdd vss sw_half fingers=2
xunit_seg_b8 sum x_seg_b8 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b8 seg_b8 vrefp vrefn x_seg_b8 vdd vss sw_half fingers=2
xunit_seg_a9 sum x_seg_a9 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a9 seg_a9 vrefp vrefn x_seg_a9 vdd vss sw_half fingers=2
xunit_seg_b9 sum x_seg_b9 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b9 seg_b9 vrefp vrefn x_seg_b9 vdd vss sw_half fingers=2
xunit_seg_a10 sum x_seg_a10 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a10 seg_a10 vrefp vrefn x_seg_a10 vdd vss sw_half fingers=2
xunit_seg_b10 sum x_seg_b10 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b10 seg_b10 vrefp vrefn x_seg_b10 vdd vss sw_half fingers=2
xunit_seg_a11 sum x_seg_a11 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a11 seg_a11 vrefp vrefn x_seg_a11 vdd vss sw_half fingers=2
xunit_seg_b11 sum x_seg_b11 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b11 seg_b11 vrefp vrefn x_seg_b11 vdd vss sw_half fingers=2
xunit_seg_a12 sum x_seg_a12 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a12 seg_a12 vrefp vrefn x_seg_a12 vdd vss sw_half fingers=2
xunit_seg_b12 sum x_seg_b12 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b12 seg_b12 vrefp vrefn x_seg_b12 vdd vss sw_half fingers=2
xunit_seg_a13 sum x_seg_a13 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a13 seg_a13 vrefp vrefn x_seg_a13 vdd vss sw_half fingers=2
xunit_seg_b13 sum x_seg_b13 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b13 seg_b13 vrefp vrefn x_seg_b13 vdd vss sw_half fingers=2
xunit_seg_a14 sum x_seg_a14 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a14 seg_a14 vrefp vrefn x_seg_a14 vdd vss sw_half fingers=2
xunit_seg_b14 sum x_seg_b14 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b14 seg_b14 vrefp vrefn x_seg_b14 vdd vss sw_half fingers=2
xunit_seg_a15 sum x_seg_a15 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_a15 seg_a15 vrefp vrefn x_seg_a15 vdd vss sw_half fingers=2
xunit_seg_b15 sum x_seg_b15 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_seg_b15 seg_b15 vrefp vrefn x_seg_b15 vdd vss sw_half fingers=2

* LADDER LEGS
* A leg half is 2 R_U, so its switch has one finger against the segment's two.
xunit_bit_a0_1 lad0 mid_bit_a0 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a0_2 mid_bit_a0 x_bit_a0 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a0 bit_a0 vrefp vrefn x_bit_a0 vdd vss sw_half fingers=1
xunit_bit_b0_1 lad0 mid_bit_b0 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b0_2 mid_bit_b0 x_bit_b0 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b0 bit_b0 vrefp vrefn x_bit_b0 vdd vss sw_half fingers=1
xunit_bit_a1_1 lad1 mid_bit_a1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a1_2 mid_bit_a1 x_bit_a1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a1 bit_a1 vrefp vrefn x_bit_a1 vdd vss sw_half fingers=1
xunit_bit_b1_1 lad1 mid_bit_b1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b1_2 mid_bit_b1 x_bit_b1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b1 bit_b1 vrefp vrefn x_bit_b1 vdd vss sw_half fingers=1
xunit_bit_a2_1 lad2 mid_bit_a2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a2_2 mid_bit_a2 x_bit_a2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a2 bit_a2 vrefp vrefn x_bit_a2 vdd vss sw_half fingers=1
xunit_bit_b2_1 lad2 mid_bit_b2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b2_2 mid_bit_b2 x_bit_b2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b2 bit_b2 vrefp vrefn x_bit_b2 vdd vss sw_half fingers=1
xunit_bit_a3_1 lad3 mid_bit_a3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a3_2 mid_bit_a3 x_bit_a3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a3 bit_a3 vrefp vrefn x_bit_a3 vdd vss sw_half fingers=1
xunit_bit_b3_1 lad3 mid_bit_b3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b3_2 mid_bit_b3 x_bit_b3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b3 bit_b3 vrefp vrefn x_bit_b3 vdd vss sw_half fingers=1
xunit_bit_a4_1 lad4 mid_bit_a4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a4_2 mid_bit_a4 x_bit_a4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a4 bit_a4 vrefp vrefn x_bit_a4 vdd vss sw_half fingers=1
xunit_bit_b4_1 lad4 mid_bit_b4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b4_2 mid_bit_b4 x_bit_b4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b4 bit_b4 vrefp vrefn x_bit_b4 vdd vss sw_half fingers=1
xunit_bit_a5_1 sum mid_bit_a5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_a5_2 mid_bit_a5 x_bit_a5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_a5 bit_a5 vrefp vrefn x_bit_a5 vdd vss sw_half fingers=1
xunit_bit_b5_1 sum mid_bit_b5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_bit_b5_2 mid_bit_b5 x_bit_b5 vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_bit_b5 bit_b5 vrefp vrefn x_bit_b5 vdd vss sw_half fingers=1

* TERMINATION
xunit_term_a_1 lad0 mid_term_a vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_term_a_2 mid_term_a x_term_a vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_term_a vss vrefp vrefn x_term_a vdd vss sw_half fingers=1
xunit_term_b_1 lad0 mid_term_b vss sky130_fd_pr__res_high_po w=0.69 l=340
xunit_term_b_2 mid_term_b x_term_b vss sky130_fd_pr__res_high_po w=0.69 l=340
xsw_term_b vss vrefp vrefn x_term_b vdd vss sw_half fingers=1

* SERIES ELEMENTS
xon_series0_a lad0 vdd on_series0_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ladder nodes sit mid-range, where this width matches the segment switch
xunit_series0_a on_series0_a lad1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series0_b lad0 vdd on_series0_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series0_b on_series0_b lad1 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series1_a lad1 vdd on_series1_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series1_a on_series1_a lad2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series1_b lad1 vdd on_series1_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series1_b on_series1_b lad2 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series2_a lad2 vdd on_series2_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series2_a on_series2_a lad3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series2_b lad2 vdd on_series2_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series2_b on_series2_b lad3 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series3_a lad3 vdd on_series3_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series3_a on_series3_a lad4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series3_b lad3 vdd on_series3_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series3_b on_series3_b lad4 vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series4_a lad4 vdd on_series4_a vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series4_a on_series4_a sum vss sky130_fd_pr__res_high_po w=0.69 l=340
xon_series4_b lad4 vdd on_series4_b vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xunit_series4_b on_series4_b sum vss sky130_fd_pr__res_high_po w=0.69 l=340

* DUMMY RING
* The 68 units are placed as 4 rows of 17, and a ring one unit wide around them takes 46.
xdummy1 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy2 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy3 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy4 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy5 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy6 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy7 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy8 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy9 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy10 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy11 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy12 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy13 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy14 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy15 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy16 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy17 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy18 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy19 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy20 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy21 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy22 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy23 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy24 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy25 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy26 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy27 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy28 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy29 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy30 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy31 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy32 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy33 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy34 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy35 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy36 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy37 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy38 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy39 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy40 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy41 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy42 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy43 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy44 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy45 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xdummy46 vss vss vss sky130_fd_pr__res_high_po w=0.69 l=340
.ends

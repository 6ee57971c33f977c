* SELECT DRIVES
vseg_a1  seg_a1_drive  0 0
rseg_a1  seg_a1_drive  seg_a1  2k
vseg_a2  seg_a2_drive  0 0
rseg_a2  seg_a2_drive  seg_a2  2k
vseg_a3  seg_a3_drive  0 0
rseg_a3  seg_a3_drive  seg_a3  2k
vseg_a4  seg_a4_drive  0 0
rseg_a4  seg_a4_drive  seg_a4  2k
vseg_a5  seg_a5_drive  0 0
rseg_a5  seg_a5_drive  seg_a5  2k
vseg_a6  seg_a6_drive  0 0
rseg_a6  seg_a6_drive  seg_a6  2k
vseg_a7  seg_a7_drive  0 0
rseg_a7  seg_a7_drive  seg_a7  2k
vseg_a8  seg_a8_drive  0 0
rseg_a8  seg_a8_drive  seg_a8  2k
vseg_a9  seg_a9_drive  0 0
rseg_a9  seg_a9_drive  seg_a9  2k
vseg_a10 seg_a10_drive 0 0
rseg_a10 seg_a10_drive seg_a10 2k
vseg_a11 seg_a11_drive 0 0
rseg_a11 seg_a11_drive seg_a11 2k
vseg_a12 seg_a12_drive 0 0
rseg_a12 seg_a12_drive seg_a12 2k
vseg_a13 seg_a13_drive 0 0
rseg_a13 seg_a13_drive seg_a13 2k
vseg_a14 seg_a14_drive 0 0
rseg_a14 seg_a14_drive seg_a14 2k
vseg_a15 seg_a15_drive 0 0
rseg_a15 seg_a15_drive seg_a15 2k
vseg_b1  seg_b1_drive  0 0
rseg_b1  seg_b1_drive  seg_b1  2k
vseg_b2  seg_b2_drive  0 0
rseg_b2  seg_b2_drive  seg_b2  2k
vseg_b3  seg_b3_drive  0 0
rseg_b3  seg_b3_drive  seg_b3  2k
vseg_b4  seg_b4_drive  0 0
rseg_b4  seg_b4_drive  seg_b4  2k
vseg_b5  seg_b5_drive  0 0
rseg_b5  seg_b5_drive  seg_b5  2k
vseg_b6  seg_b6_drive  0 0
rseg_b6  seg_b6_drive  seg_b6  2k
vseg_b7  seg_b7_drive  0 0
rseg_b7  seg_b7_drive  seg_b7  2k
vseg_b8  seg_b8_drive  0 0
rseg_b8  seg_b8_drive  seg_b8  2k
vseg_b9  seg_b9_drive  0 0
rseg_b9  seg_b9_drive  seg_b9  2k
vseg_b10 seg_b10_drive 0 0
rseg_b10 seg_b10_drive seg_b10 2k
vseg_b11 seg_b11_drive 0 0
rseg_b11 seg_b11_drive seg_b11 2k
vseg_b12 seg_b12_drive 0 0
rseg_b12 seg_b12_drive seg_b12 2k
vseg_b13 seg_b13_drive 0 0
rseg_b13 seg_b13_drive seg_b13 2k
vseg_b14 seg_b14_drive 0 0
rseg_b14 seg_b14_drive seg_b14 2k
vseg_b15 seg_b15_drive 0 0
rseg_b15 seg_b15_drive seg_b15 2k
vbit_a0  bit_a0_drive  0 0
rbit_a0  bit_a0_drive  bit_a0  2k
vbit_a1  bit_a1_drive  0 0
rbit_a1  bit_a1_drive  bit_a1  2k
vbit_a2  bit_a2_drive  0 0
rbit_a2  bit_a2_drive  bit_a2  2k
vbit_a3  bit_a3_drive  0 0
rbit_a3  bit_a3_drive  bit_a3  2k
vbit_a4  bit_a4_drive  0 0
rbit_a4  bit_a4_drive  bit_a4  2k
vbit_a5  bit_a5_drive  0 0
rbit_a5  bit_a5_drive  bit_a5  2k
vbit_b0  bit_b0_drive  0 0
rbit_b0  bit_b0_drive  bit_b0  2k
vbit_b1  bit_b1_drive  0 0
rbit_b1  bit_b1_drive  bit_b1  2k
vbit_b2  bit_b2_drive  0 0
rbit_b2  bit_b2_drive  bit_b2  2k
vbit_b3  bit_b3_drive  0 0
rbit_b3  bit_b3_drive  bit_b3  2k
vbit_b4  bit_b4_drive  0 0
rbit_b4  bit_b4_drive  bit_b4  2k
vbit_b5  bit_b5_drive  0 0
rbit_b5  bit_b5_drive  bit_b5  2k

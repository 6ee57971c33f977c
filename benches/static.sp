firth-ladder static linearity at the major transitions
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include selects.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 {vdd}
vpos refp_source 0 {vrefp}
rpos refp_source vrefp 1
vneg refn_source 0 {vrefn}
rneg refn_source vrefn 1
ibias 0 ibias {ibias}

* DAC AND LOAD
xdut
+ seg_a1 seg_a2 seg_a3 seg_a4 seg_a5 seg_a6 seg_a7 seg_a8 seg_a9 seg_a10 seg_a11 seg_a12 seg_a13 seg_a14 seg_a15
+ seg_b1 seg_b2 seg_b3 seg_b4 seg_b5 seg_b6 seg_b7 seg_b8 seg_b9 seg_b10 seg_b11 seg_b12 seg_b13 seg_b14 seg_b15
+ bit_a0 bit_a1 bit_a2 bit_a3 bit_a4 bit_a5
+ bit_b0 bit_b1 bit_b2 bit_b3 bit_b4 bit_b5
+ vrefp vrefn ibias out vdd 0 firth_ladder
rload out 0 10k
cload out 0 20p

.control
set numdgt=12
let vdd_level = @vsup[dc]

* CODES
* Both codes of the 15 unary transitions and the six binary carries, then the endpoints of the low range.
compose codes values 0 1 2 3 4 7 8 15 16 31 32 63 64 127 128 191 192 255 256 319 320 383 384 447 448 511 512 575 576 639 640 703 704 767 768 831 832 895 896 959 960 1023 0 1023
compose ranges values 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 1 1
let vout = codes * 0

let i = 0
while i < length(codes)
  let code = codes[i]
  let low = ranges[i]
  source benches/setcode.ngs
  op
  let vout[i] = v(out)
  let i = i + 1
end

print codes ranges vout > static.txt
.endc
.end

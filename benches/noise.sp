firth-ladder output noise and supply rejection at code 512
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/firth_ladder.spice
.include selects.inc
.param vdd=1.8 vrefp=0.65 vrefn=0.15 ibias=10u

* SUPPLY, REFERENCES, BIAS
vsup vdd 0 dc {vdd} ac 0
vpos refp_source 0 dc {vrefp} ac 1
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

.control
let vdd_level = @vsup[dc]
let code = 512
let low = 0
source benches/setcode.ngs
op
print v(out)

* Ten points a decade from 100 Hz put 1 kHz and 10 kHz on the grid, at indices 10 and 20.
noise v(out) vpos dec 10 100 100k
setplot noise1
let grid_error = abs(frequency[10] - 1e3) + abs(frequency[20] - 1e4)
if grid_error > 1e-3
  echo "error: the noise grid misses 1 kHz or 10 kHz"
end
let vn_1k_nv = onoise_spectrum[10] * 1e9
let vn_10k_nv = onoise_spectrum[20] * 1e9
print vn_1k_nv vn_10k_nv

* PLOT DATA
set wr_singlescale
set wr_vecnames
wrdata noise_spectrum.txt onoise_spectrum

* SUPPLY REJECTION
* From the supply to the pin, on the same operating point
alter @vpos[acmag] = 0
alter @vsup[acmag] = 1
ac dec 10 100 1meg
let grid_error = abs(frequency[10] - 1e3) + abs(frequency[30] - 1e5)
if grid_error > 1e-3
  echo "error: the rejection grid misses 1 kHz or 100 kHz"
end
let psrr_1k_db = -db(v(out)[10])
let psrr_100k_db = -db(v(out)[30])
print psrr_1k_db psrr_100k_db
.endc
.end

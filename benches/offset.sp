firth-ladder op-amp input offset in the buffer's own feedback
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/buffer.spice
.param vdd=1.8 vrefn=0.15 ibias=10u

* SUPPLY, INPUT, BIAS
vsup vdd 0 {vdd}
vlevel level 0 {vrefn}
rsum level inp 5k
ibias 0 ibias {ibias}

* BUFFER AND LOAD
xbuf inp out ibias vdd 0 vdd 0 buffer
rload out 0 10k
cload out 0 20p

.control
set num_threads=1
op

* The difference between the op-amp's own inputs leaves out the mismatch of Rf and Rg.
let offset_mv = 1000*(v(inp) - v(xbuf.inn))
print offset_mv
.endc
.end

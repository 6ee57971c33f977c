.include opamp.spice

.subckt buffer inp out ibias on hiz vdd vss
xamp inp inn out ibias on hiz vdd vss opamp

* FEEDBACK, GAIN 2
* Rf and Rg are eight separate units each, so that the gain rests on unit matching.
xrf1 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf2 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf3 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf4 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf5 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf6 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf7 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf8 out tap vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg1 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg2 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg3 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg4 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg5 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg6 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg7 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg8 base vss vss sky130_fd_pr__res_high_po w=0.69 l=340

* FEEDBACK SWITCHES
* Opened with a high-impedance pin, which would otherwise sink 45 uA through the divider at vdd. They sit on both
* sides of inn and carry the same current at nearly the same level, so their 8 to 25 Ohm cancel in the gain. Before
* keep rises in a supply ramp they leave the pin to xsw_out alone. A switch at the divider's foot let the input pair's
* gate capacitance lift the floating divider, and the pin with it, by 4 mV.
xkeepp keep hiz vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkeepn keep hiz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xsw_rf tap keep inn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 ; wide, so that their mismatch leaves the transfer cubic at slow_cold
xsw_rg inn keep base vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 ; matches xsw_rf

* LEAD CAPACITOR
* Across Rf, it cancels the pole of the divider with the capacitance at inn, which the switches raised. Without it
* the margin at fast_hot fell from 76.7 to 73.9 deg.
xcf out tap sky130_fd_pr__cap_mim_m3_1 w=22 l=22 ; about 1 pF
.ends buffer

.include opamp.spice

.subckt buffer inp out ibias on vdd vss
xamp inp inn out ibias on vdd vss opamp

* FEEDBACK, GAIN 2
* Rf and Rg are eight separate units each, so that the gain rests on unit matching.
xrf1 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf2 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf3 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf4 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf5 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf6 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf7 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrf8 out inn vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg1 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg2 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg3 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg4 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg5 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg6 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg7 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
xrg8 inn vss vss sky130_fd_pr__res_high_po w=0.69 l=340
.ends buffer

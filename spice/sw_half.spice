.subckt sw_half sel vrefp vrefn x vdd vss fingers=2

* INPUT INVERTER
xinvn selb sel vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp selb sel vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, a minimum-length PMOS leaks about 50 nA at fast_hot

* NON-OVERLAP NOR PAIR
* Each gate is held low by the other until that one is nearly at ground, because a
* skewed inverter pair left both switches in weak inversion together at fast_hot.
xnsel gn sel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off, so channel charge leaves through vrefn rather than into x
xnfb gn gp vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT holds gn down until gp is below 0.3 V
xpsel tn sel vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, the vrefn switch closes late
xpfb gn gp tn vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnselb gp selb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ slow turn-off, so channel charge leaves through vrefp rather than into x
xnfbb gp gn vss vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT holds gp down until gn is below 0.3 V
xpselb tp selb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, the vrefp switch closes late
xpfbb gp gn tp vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SWITCHES
* NMOS only. At 0.65 V a pfet_01v8 with its gate at ground passes under 1 % of the NMOS
* current even at fast_hot, so it would add only leakage and charge.
xvrefp x gp vrefp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 m={fingers} mult={fingers} $ low VT for overdrive at 0.65 V, and 4 um per finger keeps the on-resistance difference near 0.05 % of R_U
xvrefn x gn vrefn vss sky130_fd_pr__nfet_01v8 w=2.05 l=0.15 ad=0.5945 as=0.5945 pd=4.68 ps=4.68 m={fingers} mult={fingers} $ narrower than the vrefp switch by 1.95, which balances the two on-resistances between slow_cold and fast_hot
.ends

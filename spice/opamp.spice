.subckt opamp inp inn out ibias on hiz vdd vss

* BIAS
* NMOS unit w=4.5 l=1.5 carries 5 uA, PMOS unit w=24 l=1 carries 5 uA.
* The NMOS mirrors are short because xno's channel charge reaches out when the
* 10 uA lifts ibias before the supply is up. At l=4 that alone put 13 to 15 mV
* on out.
xnb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 m=2 mult=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 10 uA diode at the pin
xnb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 m=2 mult=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 10 uA for the PMOS diode
xnb2 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 m=2 mult=2 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 10 uA for the load cascode gate
xpb0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 10 uA diode
xpb1 pcas pcas pcas_source vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; leaves 0.12 to 0.17 V across xp3 and xp4 after their source drop
xrb1 vdd pcas_source vdd sky130_fd_pr__res_high_po w=1.95 l=41.5 ; copies the 71 mV of xrl1 and xrl2
xpb2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 5 uA
xnb3 ncas ncas ncas_source vss sky130_fd_pr__nfet_01v8 w=0.8 l=1.4 ad=0.232 as=0.232 pd=2.18 ps=2.18 ; weak diode, fold nodes 0.26 to 0.31 V
xrb3 ncas_source vss vss sky130_fd_pr__res_high_po w=0.69 l=29 ; 71 mV at 5 uA, tracks the sink degeneration drop
xpb3 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 10 uA
xnb4 nsink nsink nsink_source vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; half of one sink
xrb4 nsink_source vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; 71 mV at 10 uA, matches the sink resistors

* The tail is mirrored from nsink, so that after a long off it cannot come up before the fold sinks at wake-up.
* Ahead of them it flooded the fold nodes, and the output overshot its level by up to 98 mV. After a short off
* nsink has not fallen, and the tail still comes up first.
xnb5 ptail nsink ptail_sink vss sky130_fd_pr__nfet_01v8 w=48 l=8 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 5 uA, one finger of xnb4
xrb5a ptail_sink ptail_middle vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; two in series, 71 mV at 5 uA
xrb5b ptail_middle vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; second of the pair
xpb5 ptail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58 ; 4 % narrower than a tail finger, keeps the slew rate at slow_cold

* INPUT PAIR AND TAIL
xpt tail ptail vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=4 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 21 uA at tt, 0.18 V across it at 0.65 V in and slow_cold
xp1 fold1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; W/L of 32 at four times the area for offset, well at vdd
xp2 fold2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=3 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matches xp1

* FOLDED CASCODE
* The sinks are degenerated and large because their 1/f noise otherwise
* dominates the input noise at 10 kHz.
xn1 fold1 nsink sink1 vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=4 mult=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 20 uA, the whole tail plus the branch
xrs1a sink1 vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; two in parallel, 71 mV at 20 uA, eight times the area of w=0.69 for matching
xrs1b sink1 vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; second of the pair
xn2 fold2 nsink sink2 vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=4 mult=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matches xn1
xrs2a sink2 vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; matches xrs1a
xrs2b sink2 vss vss sky130_fd_pr__res_high_po w=1.95 l=41.5 ; matches xrs1b
xn3 first ncas fold1 vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; wide to keep the fold pole far above crossover
xn4 mirror ncas fold2 vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches xn3
xrl1 vdd load1_source vdd sky130_fd_pr__res_high_po w=1.95 l=41.5 ; 71 mV at 10 uA, degeneration in place of more gate area
xp3 load1 mirror load1_source vdd sky130_fd_pr__pfet_01v8 w=32 l=1 m=6 mult=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; standard VT keeps xp6 saturated when hot, short L keeps xn4 saturated when cold
xrl2 vdd load2_source vdd sky130_fd_pr__res_high_po w=1.95 l=41.5 ; matches xrl1
xp4 load2 mirror load2_source vdd sky130_fd_pr__pfet_01v8 w=32 l=1 m=6 mult=6 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; matches xp3
xp5 first pcas load1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; long for gain at fast_hot, 0.3 V out
xp6 mirror pcas load2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches xp5

* OUTPUT STAGE
xpo out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 263 uA with 0.32 V across it at slow_cold
xno out ibias vss vss sky130_fd_pr__nfet_01v8 w=4.5 l=1.5 m=20 mult=20 ad=1.305 as=1.305 pd=9.58 ps=9.58 ; 100 uA, saturated at 0.3 V out

* MILLER COMPENSATION
xrz first zero vss sky130_fd_pr__res_high_po w=0.69 l=10 ; about 5 kOhm, left-half-plane zero below the second pole
xcc out plate sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4 mult=4 ; 6.1 pF, four plates within the 30 um limit

* POWER-DOWN
* off is the complement of on. The pull-ups hang from off rather than from vdd,
* so that they leak nothing into their nodes when on.
xinvp off on vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT, so off follows vdd early in a supply ramp
xinvn off on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, it only pulls off down at wake-up
xsw_ibias ibias off vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; takes the 10 uA with ibias at 11 to 13 mV
xsw_pbias pbias on off vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; holds pbias once xsw_ibias has stopped xnb1
xsw_pcas pcas on off vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_pbias
xsw_ptail ptail on off vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xsw_pbias
xsw_first first on off vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; LVT at minimum length, conducts at a lower supply than xpo

* MILLER BRANCH WHILE OFF
* The branch is opened while off, because held it tied first to the pin, and a fast supply ramp then left xpo on
* until xsw_first had charged it. The NMOS half conducts at slow_cold, where first sits near 0.7 V, and the PMOS half
* at the other corners, near 1.4 V. An LVT PMOS half leaked the ramp into the pin at fs_hot.
xsw_ccn zero on plate vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; gate at on, so it stays open through the ramp
xsw_ccp zero off plate vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; standard VT leaks nothing while off lags vdd
xpu_cc plate on off vdd sky130_fd_pr__pfet_01v8_hvt w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; charges Cc as in the held state, once xsw_out holds the pin

* PIN WHILE OFF
* hold is off unless hiz asks for a high-impedance pin.
xholdp1 hold_mid hiz vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; twice xinvp's width for the stack
xholdp2 hold on hold_mid vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; as xholdp1
xholdn1 hold on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; weak, as xinvn
xholdn2 hold hiz vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.122 as=0.122 pd=1.42 ps=1.42 ; as xholdn1
xsw_out out hold vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; about 200 Ohm, sinks what reaches out in a supply ramp

.ends opamp

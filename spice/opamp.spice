.subckt opamp inp inn out ibias on vdd vss

* BIAS
* NMOS unit w=12 l=4 carries 5 uA, PMOS unit w=24 l=1 carries 5 uA
xnb0 ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 10 uA diode at the pin
xnb1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 10 uA for the PMOS diode
xnb2 pcas ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=2 mult=2 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 10 uA for the load cascode gate
xpb0 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 10 uA diode, wide for low vdsat in the tail
xpb1 pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak diode, leaves 0.17 to 0.24 V across xp3 and xp4
xpb2 ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 10 uA
xnb3 ncas ncas ncas_source vss sky130_fd_pr__nfet_01v8 w=1.2 l=1.4 ad=0.35 as=0.35 pd=2.98 ps=2.98 ; weak diode, fold nodes 0.24 to 0.31 V
xrb3 ncas_source vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; tracks the sink degeneration drop
xpb3 nsink pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=2 mult=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 10 uA
xnb4 nsink nsink nsink_source vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=2 mult=2 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; half of one sink
xrb4 nsink_source vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; about 7 kOhm, 70 mV at 10 uA

* INPUT PAIR AND TAIL
xpt tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 m=4 mult=4 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; 20 uA, 0.185 V across it at 0.65 V in and slow_cold
xp1 fold1 inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; well at vdd, so body effect raises vsg most at 0.15 V in
xp2 fold2 inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matches xp1

* FOLDED CASCODE
* The sinks are degenerated and large because their 1/f noise otherwise
* dominates the input noise at 10 kHz.
xn1 fold1 nsink sink1 vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=4 mult=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; 20 uA, the whole tail plus the branch
xrs1a sink1 vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; two units in parallel, 70 mV at 20 uA
xrs1b sink1 vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; second unit of the pair
xn2 fold2 nsink sink2 vss sky130_fd_pr__nfet_01v8 w=48 l=8 m=4 mult=4 ad=13.92 as=13.92 pd=96.58 ps=96.58 ; matches xn1
xrs2a sink2 vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; matches xrs1a
xrs2b sink2 vss vss sky130_fd_pr__res_high_po w=0.69 l=14 ; matches xrs1b
xn3 first ncas fold1 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 10 uA branch, wide to keep the fold pole far above crossover
xn4 mirror ncas fold2 vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; matches xn3
xp3 load1 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=6 mult=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; standard VT, so its vsg keeps xp6 saturated when hot
xp4 load2 mirror vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 m=6 mult=6 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; matches xp3
xp5 first pcas load1 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; long for gain at fast_hot, 0.3 V out
xp6 mirror pcas load2 vdd sky130_fd_pr__pfet_01v8_lvt w=24 l=3 m=8 mult=8 ad=6.96 as=6.96 pd=48.58 ps=48.58 ; matches xp5

* OUTPUT STAGE
xpo out first vdd vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=1 m=12 mult=12 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; 263 uA with 0.32 V across it at slow_cold
xno out ibias vss vss sky130_fd_pr__nfet_01v8 w=12 l=4 m=20 mult=20 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 100 uA, saturated at 0.3 V out

* MILLER COMPENSATION
xrz first zero vss sky130_fd_pr__res_high_po w=0.69 l=8 ; about 4 kOhm, left-half-plane zero near the second pole
xcc out zero sky130_fd_pr__cap_mim_m3_1 w=27.5 l=27.5 m=4 mult=4 ; 6.1 pF, four plates within the 30 um limit

.ends opamp

.subckt vt_replica_p vaux vss vdd in_hi in_lo tail_hi tail_lo op_hi op_lo pbias
+ ratio_in=0.899 ratio_tail=0.841 ratio_op=0.820 density_in=0.03e-6 density=0.1e-6
* vdd stays open because each replica has its body at its own source, as the served devices do.
* pbias leaves the cell for current sources on vaux elsewhere.
* A pair carries ratio times the replica source-gate voltage, 0.912 (in) and 0.951 (tail, op) of the served threshold at tt.
* density_in (input pair) and density (tail and output) are replica currents per square in A and set the feed widths at tt.
* core_current is the core branch as the feeds copy it at tt, a little under the 45 nA in the core.
.param core_current=40.4e-9 string_current=0.1e-6
.param feed_width_in={8*(density_in*4+string_current)/core_current}
.param feed_width={8*(density*2+string_current)/core_current}

* BIAS CORE
xpmirror pbias pbias vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ moderate inversion, long for output resistance
xpcopy ncascode pbias vaux vaux sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=8.58 ps=8.58
* The cascode holds the drains of the wide devices still, so vaux cannot reach the core current
* through their drain-induced barrier lowering.
xnunit nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ weak inversion
xnlift ncascode ncascode nbias vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=8.58 ps=8.58 $ wide, sets the cascode gate low
xncascode pbias ncascode wide_drain vss sky130_fd_pr__nfet_01v8 w=0.5 l=2 ad=0.15 as=0.15 pd=1.6 ps=1.6 $ narrow, keeps wide_drain near 0.4 V
xnwide1 wide_drain nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ four units for ln(4)
xnwide2 wide_drain nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=2.58 ps=2.58
xnwide3 wide_drain nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=2.58 ps=2.58
xnwide4 wide_drain nbias nsource vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=2.58 ps=2.58
xrcore nsource vss vss sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm, 45 nA per branch

* START-UP
* The stack pulls kick low only while pbias sits more than two thresholds above ncascode,
* which happens only with the core off, so it draws no current in operation.
xstack1 kick pbias stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
xstack2 stack stack ncascode vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.0 ps=1.0
xrelease kick pbias vaux vaux sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ holds kick at vaux once running
xinject ncascode kick vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.12 as=0.12 pd=1.0 ps=1.0 $ microamps into the NMOS stack while off

* INPUT PAIR
xfeedin in_source pbias vaux vaux sky130_fd_pr__pfet_01v8 w={feed_width_in} l=4 ad={0.29*feed_width_in} as={0.29*feed_width_in} pd={feed_width_in+0.58} ps={feed_width_in+0.58} $ copy of the core, width from density_in
xreplicain in_lo in_lo in_source in_source sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=4.58 ps=4.58 $ weak inversion like the pair, finger width near it
xtapin1 in_lo in_hi vss sky130_fd_pr__res_high_po w=0.35 l={ratio_in*10000} $ string 10 MOhm, 0.1 uA
xtapin2 in_hi in_source vss sky130_fd_pr__res_high_po w=0.35 l={(1-ratio_in)*10000}
xlevelin in_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100 $ lo near 20 mV
xholdin in_hi in_lo sky130_fd_pr__cap_mim_m3_1 w=110 l=110 $ 24 pF keeps a plate kick under 1 mV

* TAIL PAIR
xfeedtail tail_source pbias vaux vaux sky130_fd_pr__pfet_01v8 w={feed_width} l=4 ad={0.29*feed_width} as={0.29*feed_width} pd={feed_width+0.58} ps={feed_width+0.58} $ copy of the core, width from density
xreplicatail tail_lo tail_lo tail_source tail_source sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ inversion coefficient near 1
xtaptail1 tail_lo tail_hi vss sky130_fd_pr__res_high_po w=0.35 l={ratio_tail*10000}
xtaptail2 tail_hi tail_source vss sky130_fd_pr__res_high_po w=0.35 l={(1-ratio_tail)*10000}
xleveltail tail_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xholdtail tail_hi tail_lo sky130_fd_pr__cap_mim_m3_1 w=110 l=110

* OUTPUT PAIR
xfeedop op_source pbias vaux vaux sky130_fd_pr__pfet_01v8 w={feed_width} l=4 ad={0.29*feed_width} as={0.29*feed_width} pd={feed_width+0.58} ps={feed_width+0.58}
xreplicaop op_lo op_lo op_source op_source sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=2.58 ps=2.58
xtapop1 op_lo op_hi vss sky130_fd_pr__res_high_po w=0.35 l={ratio_op*10000}
xtapop2 op_hi op_source vss sky130_fd_pr__res_high_po w=0.35 l={(1-ratio_op)*10000}
xlevelop op_lo vss vss sky130_fd_pr__res_high_po w=0.35 l=100
xholdop op_hi op_lo sky130_fd_pr__cap_mim_m3_1 w=110 l=110
.ends vt_replica_p

.subckt vt_replica_n vaux vss vdd load_hi load_lo on_hi on_lo
+ ratio_load=0.752 ratio_on=0.785 density=0.3e-6
* vdd stays open because each replica has its body at its own source, as the served devices do.
* A pair carries ratio times the replica gate-source voltage, 0.997 (load) and 0.993 (on) of the served threshold at tt.
* density is the replica current per square in A and sets the feed width through the core current at tt.
* core_current is the core branch as the feeds copy it at tt, a little under the 45 nA in the core.
.param core_current=40.4e-9 string_current=0.1e-6
.param feed_width={8*(density*1+string_current)/core_current}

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

* LOAD PAIR
* The pair sits across the upper part of the string, so hi is the low-impedance diode node
* and lo lands near the drive nodes at (1 - ratio) of the gate voltage.
xfeedload load_hi pbias vaux vaux sky130_fd_pr__pfet_01v8 w={feed_width} l=4 ad={0.29*feed_width} as={0.29*feed_width} pd={feed_width+0.58} ps={feed_width+0.58} $ copy of the core, width from density
xreplicaload load_hi load_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58 $ L of the served device, 1 um wide for the current budget
xtapload1 load_hi load_lo vss sky130_fd_pr__res_high_po w=0.35 l={ratio_load*6000} $ string 6 MOhm, 0.1 uA
xtapload2 load_lo vss vss sky130_fd_pr__res_high_po w=0.35 l={(1-ratio_load)*6000}
xholdload load_hi load_lo sky130_fd_pr__cap_mim_m3_1 w=110 l=110 $ 24 pF keeps a plate kick under 1 mV

* ON PAIR
xfeedon on_hi pbias vaux vaux sky130_fd_pr__pfet_01v8 w={feed_width} l=4 ad={0.29*feed_width} as={0.29*feed_width} pd={feed_width+0.58} ps={feed_width+0.58}
xreplicaon on_hi on_hi vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=1.58 ps=1.58
xtapon1 on_hi on_lo vss sky130_fd_pr__res_high_po w=0.35 l={ratio_on*6000}
xtapon2 on_lo vss vss sky130_fd_pr__res_high_po w=0.35 l={(1-ratio_on)*6000}
xholdon on_hi on_lo sky130_fd_pr__cap_mim_m3_1 w=110 l=110
.ends vt_replica_n

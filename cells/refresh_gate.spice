.subckt refresh_gate ref vdd bias enable preset phi1 phi2 vaux vss
* bias is the gate line of the P replica's bias core, so the pull-up and the delay copy its current.

* SUPPLY DETECTOR
* down falls once vdd carries the detector above the pull-up, near 0.25 V at tt.
* The capacitor to vaux lifts down with the rail, before the bias core has started.
xpullup down bias vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 2.4 nA
xdetect down vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=10.58 ps=10.58 $ wide for the slow, cold corner
xlift down vaux sky130_fd_pr__cap_mim_m3_1 w=5 l=5

* DELAY
* The detector trips halfway up the vdd ramp, so the release waits about 30 us more
* while wait charges, by which time vdd has settled.
xcharge wait bias vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about 7 nA, wait rises 20 mV/us
xclear wait down vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdelay wait vss sky130_fd_pr__cap_mim_m3_1 w=12 l=12 $ bottom plate on vss

* PRESET AND ENABLE
* The refresh of the op-amp's shifts waits for vdd, since gates stored below ground
* with the op-amp unpowered pull the input pair's well below the substrate. Until then
* preset holds each gate on its replica level.
* good rises as wait passes about 0.65 V and preset falls later, so the refresh runs
* under preset for a few microseconds before preset lets go. Released together, a switch
* could open while its plate was still moving.
xgoodbp good_b wait vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, trips near 0.65 V
xgoodbn good_b wait vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58
xgoodp good good_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgoodn good good_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpresetp preset wait vaux vaux sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ strong, trips above 0.8 V
xpresetn preset wait vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The shifts' phase gates couple each refresh edge into preset, which the long pull-down
* held so loosely that it dipped 78 mV below vss at ff_hot. 128 fF holds it.
xholdpreset preset vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ bottom plate on vss
* GAP LATCH
* good reaches the enable only while both phases are low, so the first refresh edge is
* a whole phase edge. Enabled within a phase, the clamped drivers met their first edge
* half-charged and pushed their stack nodes past vaux.
xgappa gap_mid phi1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgappb gap phi2 gap_mid vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xgapna gap phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgapnb gap phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgapip gap_b gap vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xgapin gap_b gap vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassn good gap good_latch vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpassp good gap_b good_latch vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchip latch_b good_latch vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xlatchin latch_b good_latch vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xkeepp good_latch latch_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak keeper
xkeepn good_latch latch_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

xnandpa enable_b ref vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandpb enable_b good_latch vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xnandna enable_b ref stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnandnb stack good_latch vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenablep enable enable_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xenablen enable enable_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends refresh_gate

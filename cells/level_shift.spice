.subckt level_shift d g hi lo phi1 phi2 ref preset vaux vss well cs=4.5e-12 cf=0.56e-12
.param side_s={sqrt(cs/2e-15)} side_f={sqrt(cf/2e-15)}

* STORAGE AND FLYING CAPACITORS
* Both top plates face g, so the bottom-plate parasitic lands on the driven nodes.
xcs g d sky130_fd_pr__cap_mim_m3_1 w={side_s} l={side_s}
xcf top bottom sky130_fd_pr__cap_mim_m3_1 w={side_f} l={side_f}

* REFRESH SWITCHES
* The P replica's hi sits near 0.9 V at ss_cold, where an NMOS driven from a 1.7 V vaux
* passes only megohms, so a PMOS carries the replica side of the bottom plate.
* Between phases both plates float on a few femtofarads, so the last switch to open and the
* first to close kick them. xs1 opens last after phi1 and closes first, and as an NMOS it
* kicks the pair away from the well junctions of xs2 and xs4 at both edges.
xs1 bottom gate_s1 hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its kick offsets what xs1p leaves
xs1p bottom gate_s1p hi vaux sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58 $ 200 kOhm at ss_cold
xs3 bottom gate_s3 d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* The gate-side plate visits g, below lo, so an NMOS here has its body a shift below its
* source and stays off (review of the drawn core). A PMOS in its own n-well on lo has lo as
* its source in both phases, and its gate is kicked below lo.
* xs2 opens while xs1p still holds the bottom plate, so its kick lands on the flying capacitor.
xs2 top gate_s2 lo lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ narrow for the least kick
* xs4 closes first in phi2, while the top plate still sits near lo, so it is narrow for a small kick.
xs4 top gate_s4 g well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
* xs3 opens last after phi2, and its gate's fall would pull both plates below the well.
* The dummy xk3, its source and drain on the bottom plate, lifts them back as kick3 rises.
xk3 bottom kick3 bottom vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHASE GATING
xna1p en1_b phi1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna1q en1_b ref vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna1n en1_b phi1 na1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna1m na1 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1p en1 en1_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin1n en1 en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2p en2_b phi2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2q en2_b ref vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xna2n en2_b phi2 na2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xna2m na2 ref vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2p en2 en2_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xin2n en2 en2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PRESET
* Until vdd is up, preset closes both gate-side switches, so g sits on lo and
* the well junctions stay reverse-biased while vdd and the drive node rise.
xor1pa or1_mid en1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xor1pb top1_b preset or1_mid vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xor1na top1_b en1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xor1nb top1_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit1p top1 top1_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xit1n top1 top1_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xor2pa or2_mid en2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xor2pb top2_b preset or2_mid vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xor2na top2_b en2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xor2nb top2_b preset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xit2p top2 top2_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xit2n top2 top2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* POSITIVE SWITCH DRIVERS
* xs1p follows release_s2, which rises before xs2 closes and falls after it opens.
* xs1 closes with phi1 and opens only once xs1p's gate has risen.
xd1ip gate_s1p release_s2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1in gate_s1p release_s2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcl1 gate_s1p vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ holds it below vaux as gate_s1 rises
xd1pa gate_s1 en1_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1pb gate_s1 gate_s1p vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd1na gate_s1 gate_s1p d1_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xd1nb d1_mid en1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
* The drive-side switch closes well after the gate-side one, so the top plate
* never swings below the well while the storage capacitor is still empty.
* The long devices that set the slow edges keep their gates on the rails, and short ones
* switch. With en2_b on the long gates, their channel charge moved gate_s3 past both rails
* by about 50 mV at ff_hot, which left 1.954 V across xd3p.
xd3pl d3_top vss vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p gate_s3 en2_b d3_top vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n gate_s3 en2_b d3_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3nl d3_low vaux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd3 gate_s3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ bottom plate on vss
* kick3 rises once gate_s3 has fallen below xs3's threshold, near 0.55 V, hence the wide NMOS.
xd3ip kick3 gate_s3 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3in kick3 gate_s3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=2.58 ps=2.58

* CLAMPED DRIVERS
* Each gate below ground is driven through a coupling capacitor and clamped to
* the well by a cross-coupled pair, so an off switch stays at Vgs near zero
* however far the gate node moves.
* The switch's drive and its clamp's drive never overlap. A clamp node that rose
* while its switch gate was still high would push its coupling charge through the
* pair into the well, which is the gate node itself.
* The PMOS pair's drives overlap high: release_s2 rises before drive_s2 falls, and
* drive_s2 rises before release_s2 falls. Each NAND takes the phase on its lower NMOS, so
* its stack node is never left floating at ground when the upper gate falls.
xno2apa drive_s2 top1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno2apb drive_s2 release_s2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno2ana drive_s2 release_s2 no2a_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno2anb no2a_mid top1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno2bpa release_s2 top1_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno2bpb release_s2 drive_s2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno2bna release_s2 drive_s2 no2b_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno2bnb no2b_mid top1_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno4apa no4a_mid top2_b vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno4apb drive_s4 release_s4 no4a_mid vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno4ana drive_s4 top2_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno4anb drive_s4 release_s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno4bpa no4b_mid top2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno4bpb release_s4 drive_s4 no4b_mid vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xno4bna release_s4 top2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xno4bnb release_s4 drive_s4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
* Each latch output carries 32 fF, so its neighbours' edges move it by millivolts, not
* by the 100 mV past a rail that the clamped nodes behind it then took into a junction.
xcl2a drive_s2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4 $ bottom plate on vss
xcl2b release_s2 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl4a drive_s4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
xcl4b release_s4 vss sky130_fd_pr__cap_mim_m3_1 w=4 l=4
* xs2's gate is clamped to lo from above, so it turns on at lo less the kick wherever
* the plate starts, and the clamps' charge lands on the replica's hold, not on g.
xca2 gate_s2 drive_s2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcb2 clamp_s2 release_s2 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
* The pair is long, since at ff_hot a short one leaked its floating node 60 mV toward lo
* within a phase, which the next edge then pushed past lo into the n-well.
xk2a gate_s2 clamp_s2 lo lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk2b clamp_s2 gate_s2 lo lo sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xca4 gate_s4 drive_s4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xcb4 clamp_s4 release_s4 sky130_fd_pr__cap_mim_m3_1 w=6 l=6
xk4a gate_s4 clamp_s4 well well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xk4b clamp_s4 gate_s4 well well sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

.ends level_shift

.subckt level_shift_n d g hi lo phi1 phi2 ref vaux vss cs=4.5e-12 cf=0.56e-12
* Serves an NMOS gate, entered turned round: d is the gate and g the drive node below it.
* Every plate stays between the drive node and the replica's hi, all above ground, so
* each switch is a thin-oxide NMOS on vss driven straight from vaux.
.param side_s={sqrt(cs/2e-15)} side_f={sqrt(cf/2e-15)}

* STORAGE AND FLYING CAPACITORS
xcs g d sky130_fd_pr__cap_mim_m3_1 w={side_s} l={side_s}
xcf top bottom sky130_fd_pr__cap_mim_m3_1 w={side_f} l={side_f}

* REFRESH SWITCHES
xs1 bottom en1 hi vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ hi near 0.63 V
xs3 bottom gate_s3 d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs2 top en1 lo vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xs4 top en2 g vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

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

* SLOW DRIVE-SIDE SWITCH
* The drive-side switch closes well after the gate-side one, so the top plate never
* swings below ground while the storage capacitor is still empty.
* The long devices that set the slow edges keep their gates on the rails, and short ones
* switch. With en2_b on the long gates, their channel charge moved gate_s3 past both rails
* by about 50 mV at ff_hot, which left 1.954 V across xd3p.
xd3pl d3_top vss vaux vaux sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3p gate_s3 en2_b d3_top vaux sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3n gate_s3 en2_b d3_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xd3nl d3_low vaux vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcd3 gate_s3 vss sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ bottom plate on vss

.ends level_shift_n

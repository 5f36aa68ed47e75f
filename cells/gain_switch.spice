.subckt gain_switch t18 t12 t6 t0 vg out tap3 tap2 tap1 tap0 vaux vss cvg=0.57p
* cvg is the capacitance at vg that the lead capacitors cancel. With the core
* extracted, the ac bench at tt read 615 fF at vg at the 18 dB code, that code's
* own 43 fF lead included (signoff sim signoff/vga_core.toml ac --corner tt, leads
* sized for 0.34 pF), so vg carries 0.57 pF. The schematic core gave 0.34 pF.
.param mim_density=2e-15
.param mim_edge=0.15
.param side3={sqrt(cvg/8/mim_density)-mim_edge}
.param side2={sqrt(cvg/4/mim_density)-mim_edge}
.param side1={sqrt(cvg/2/mim_density)-mim_edge}
.param side0={sqrt(cvg/mim_density)-mim_edge}

* GATE DRIVERS
* A local buffer on vaux gives every switch a full 0 to vaux swing and keeps
* the switch loads off the logic outputs.
xdriver3n deselect3 tap3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdriver3p deselect3 tap3 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuffer3n select3 deselect3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer3p select3 deselect3 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriver2n deselect2 tap2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdriver2p deselect2 tap2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuffer2n select2 deselect2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer2p select2 deselect2 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriver1n deselect1 tap1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdriver1p deselect1 tap1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuffer1n select1 deselect1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer1p select1 deselect1 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xdriver0n deselect0 tap0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdriver0p deselect0 tap0 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xbuffer0n select0 deselect0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xbuffer0p select0 deselect0 vaux vaux sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* TAP SWITCHES
* Minimum size, because no DC current flows at vg and 3.6 kOhm at ss_cold is
* negligible beside the ladder, while the drains and the injected charge load vg.
xswitch3 t18 select3 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch2 t12 select2 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch1 t6 select1 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xswitch0 t0 select0 vg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* PHASE-LEAD CAPACITORS
* Each sits across its own feedback segment at Cvg x Rin/Rf and is switched at
* the tap, so an unselected one hangs on out alone. The bottom plate faces out.
* An unselected capacitor is shorted to out, because a floating plate drifts
* and would dump up to Cvg x vdd/2 of charge into vg when its code is taken.
xlead3 lead3 out sky130_fd_pr__cap_mim_m3_1 w={side3} l={side3}
xlead2 lead2 out sky130_fd_pr__cap_mim_m3_1 w={side2} l={side2}
xlead1 lead1 out sky130_fd_pr__cap_mim_m3_1 w={side1} l={side1}
xlead0 lead0 out sky130_fd_pr__cap_mim_m3_1 w={side0} l={side0}
xleadswitch3 lead3 select3 t18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadswitch2 lead2 select2 t12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadswitch1 lead1 select1 t6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadswitch0 lead0 select0 t0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadshort3 lead3 deselect3 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadshort2 lead2 deselect2 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadshort1 lead1 deselect1 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xleadshort0 lead0 deselect0 out vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* WIRE LOADS
cw_vg vg vss 5f
.ends gain_switch

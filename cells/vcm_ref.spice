.subckt vcm_ref vdd vcm vss
* Two strings of ten ladder units, 100 kOhm each, give vdd/2 at 50 kOhm
* Thevenin (noise) and 2.5 uA from a 0.5 V supply.

* UPPER STRING
xupper1 vdd upper1 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper2 upper1 upper2 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper3 upper2 upper3 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper4 upper3 upper4 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper5 upper4 upper5 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper6 upper5 upper6 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper7 upper6 upper7 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper8 upper7 upper8 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper9 upper8 upper9 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xupper10 upper9 vcm vss sky130_fd_pr__res_high_po w=0.35 l=9.08

* LOWER STRING
xlower1 vcm lower1 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower2 lower1 lower2 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower3 lower2 lower3 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower4 lower3 lower4 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower5 lower4 lower5 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower6 lower5 lower6 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower7 lower6 lower7 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower8 lower7 lower8 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower9 lower8 lower9 vss sky130_fd_pr__res_high_po w=0.35 l=9.08
xlower10 lower9 vss vss sky130_fd_pr__res_high_po w=0.35 l=9.08

* FILTER
* 5 pF puts the pole near 640 kHz and holds vcm against the charge steps of
* the input level shift. The bottom plate faces vss.
xfilter vcm vss sky130_fd_pr__cap_mim_m3_1 w=49.85 l=49.85
.ends vcm_ref

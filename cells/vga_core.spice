.include cells/opamp.spice
.include cells/level_shift.spice

.subckt vga_core inp inn out vdd vddo vaux vss phi1 phi2 ref rn_load_hi rn_load_lo rn_on_hi rn_on_lo rp_in_hi rp_in_lo rp_tail_hi rp_tail_lo rp_op_hi rp_op_lo

* OP-AMP
xop g_inp g_inn g_tail g_load g_on g_op d_tail d_load d_out out vdd vddo vss opamp

* INPUT PAIR SHIFTS
* Both input shifts share one replica pair and are drawn as matched 10 pF arrays.
xls_inp inp g_inp rp_in_hi rp_in_lo phi1 phi2 ref vaux vss g_inp level_shift cs=10e-12 cf=1.25e-12
xls_inn inn g_inn rp_in_hi rp_in_lo phi1 phi2 ref vaux vss g_inn level_shift cs=10e-12 cf=1.25e-12

* BIAS AND OUTPUT SHIFTS
* The NMOS gates sit above their drive nodes, so their replica pairs enter swapped.
* Their wells sit on the replica's lo, below every node in them, because a well on
* the gate would forward-bias against the replica's hi whenever the drive node rises above lo.
xls_tail d_tail g_tail rp_tail_hi rp_tail_lo phi1 phi2 ref vaux vss g_tail level_shift cs=4.5e-12 cf=0.56e-12
xls_load d_load g_load rn_load_lo rn_load_hi phi1 phi2 ref vaux vss rn_load_lo level_shift cs=4.5e-12 cf=0.56e-12
xls_on d_out g_on rn_on_lo rn_on_hi phi1 phi2 ref vaux vss rn_on_lo level_shift cs=4.5e-12 cf=0.56e-12
xls_op d_out g_op rp_op_hi rp_op_lo phi1 phi2 ref vaux vss g_op level_shift cs=4.5e-12 cf=0.56e-12

.ends vga_core

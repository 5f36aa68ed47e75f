.include cells/opamp.spice
.include cells/level_shift.spice
.include cells/level_shift_n.spice

.subckt vga_core inp inn out vdd vddo vaux vss phi1 phi2 ref preset rn_load_hi rn_load_lo rn_on_hi rn_on_lo rp_in_hi rp_in_lo rp_tail_hi rp_tail_lo rp_op_hi rp_op_lo

* OP-AMP
xop g_inp g_inn g_tail g_load g_on g_op d_tail d_load d_out out vdd vddo vss vaux opamp

* INPUT PAIR SHIFTS
* Both input shifts share one replica pair and are drawn as matched 20 pF arrays, whose
* sampled kT/C is then 23 uVrms at the input.
* Their flying capacitors are 3.5 pF. Both storages pull their shared replica pair along,
* so at 2.5 pF an error of 20 mV still left 2.3 mV after 25 refresh periods at ss_cold,
* and 1.6 mV at 3.5 pF.
xls_inp inp g_inp rp_in_hi rp_in_lo phi1 phi2 ref preset vaux vss g_inp level_shift cs=20e-12 cf=3.5e-12
xls_inn inn g_inn rp_in_hi rp_in_lo phi1 phi2 ref preset vaux vss g_inn level_shift cs=20e-12 cf=3.5e-12

* BIAS AND OUTPUT SHIFTS
* The NMOS gates sit above their drive nodes, so their shifts enter turned round, with
* the gate on the d side. Their switches then meet only nodes above ground, so they are
* thin-oxide NMOS on vss and need no preset.
* The tail's flying capacitor is half its storage. At 0.56 pF its plate charge left its storage
* 9.5 mV off the replica pair at ff_hot on the schematic core.
xls_tail d_tail g_tail rp_tail_hi rp_tail_lo phi1 phi2 ref preset vaux vss g_tail level_shift cs=4.5e-12 cf=2.25e-12
xls_load g_load d_load rn_load_hi rn_load_lo phi1 phi2 ref vaux vss level_shift_n cs=4.5e-12 cf=0.56e-12
xls_on g_on d_out rn_on_hi rn_on_lo phi1 phi2 ref vaux vss level_shift_n cs=4.5e-12 cf=0.56e-12
* The output PMOS gate carries about 0.6 pF to the rails (M7 and the clamp couplers), which
* divides the d_out swing across the storage. A clip holds d_out away from its mean, so
* the refresh restores a different charge, and at 4.5 pF the stored voltage moved 4 mV
* across an overload at ff_hot. At 15 pF the division is a third as large. The flying
* capacitor is a quarter of it, so the larger storage converges per period no slower than the others.
xls_op d_out g_op rp_op_hi rp_op_lo phi1 phi2 ref preset vaux vss g_op level_shift cs=15e-12 cf=3.75e-12

.ends vga_core

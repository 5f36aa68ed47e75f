.subckt vga in out vcm vdd vddo vaux vss phi1 phi2 g1 g0 hold rst_n

* SIGNAL PATH
xvcm vdd vcm vss vcm_ref
xladder in t18 t12 t6 t0 out vss ladder
xswitch t18 t12 t6 t0 vg out tap3 tap2 tap1 tap0 vaux vss gain_switch
xcore vcm vg out vdd vddo vaux vss phi1 phi2 ref_core preset
+ rn_load_hi rn_load_lo rn_on_hi rn_on_lo
+ rp_in_hi rp_in_lo rp_tail_hi rp_tail_lo rp_op_hi rp_op_lo vga_core

* THRESHOLD REPLICAS
* Ratios give the op-amp's shifts at tt: 0.32 V (load), 0.39 V (on), 0.82 V (in), 0.824 V (tail), 0.773 V (op).
xrepn vaux vss vdd rn_load_hi rn_load_lo rn_on_hi rn_on_lo vt_replica_n ratio_load=0.537 ratio_on=0.66
xrepp vaux vss vdd rp_in_hi rp_in_lo rp_tail_hi rp_tail_lo rp_op_hi rp_op_lo rp_bias vt_replica_p
+ ratio_in=0.888 ratio_tail=0.849 ratio_op=0.796

* CONTROL
xctrl phi1 rst_n g1 g0 hold tap3 tap2 tap1 tap0 ref vaux vss vga_ctrl
xrefresh ref vdd rp_bias ref_core preset phi1 phi2 vaux vss refresh_gate

* WIRE LOADS
* Estimates for a core of about 260 um a side with the replicas, ladder and logic beside it.
cw_out out vss 40f
cw_vg vg vss 15f
cw_vcm vcm vss 20f
cw_t18 t18 vss 10f
cw_t12 t12 vss 10f
cw_t6 t6 vss 10f
cw_t0 t0 vss 10f
cw_phi1 phi1 vss 60f
cw_phi2 phi2 vss 60f
cw_ref ref vss 40f
cw_ref_core ref_core vss 40f
cw_preset preset vss 40f
cw_tap3 tap3 vss 15f
cw_tap2 tap2 vss 15f
cw_tap1 tap1 vss 15f
cw_tap0 tap0 vss 15f
cw_rn_load_hi rn_load_hi vss 25f
cw_rn_load_lo rn_load_lo vss 25f
cw_rn_on_hi rn_on_hi vss 25f
cw_rn_on_lo rn_on_lo vss 25f
cw_rp_in_hi rp_in_hi vss 30f
cw_rp_in_lo rp_in_lo vss 30f
cw_rp_tail_hi rp_tail_hi vss 25f
cw_rp_tail_lo rp_tail_lo vss 25f
cw_rp_op_hi rp_op_hi vss 25f
cw_rp_op_lo rp_op_lo vss 25f
.ends vga

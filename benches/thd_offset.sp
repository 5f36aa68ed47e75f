cattail-vga THD at 18 dB with the budgeted input offset in either sign
.include cells/vga.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/preset.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* An op-amp input offset of 1.5 mV moves the output as 9/8 of it does at the input,
* so the source's DC is moved by 1.6875 mV in each sign in turn.
vsource tone 0 dc {vdd/2} sin({vdd/2} {0.3*vdd/8} 10k 0 0 0)
voffset source tone dc 1.6875m
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc {vaux}
vg0 g0_drive 0 dc {vaux}

.control
set wr_singlescale
set wr_vecnames
save v(out)
tran 20n 360u 0 50n
wrdata thd_plus.txt v(out)
alter voffset dc = -1.6875m
tran 20n 360u 0 50n
wrdata thd_minus.txt v(out)
.endc
.end

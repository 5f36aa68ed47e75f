cattail-vga THD at 18 dB
.include cells/vga.spice
.include cells/vga_ctrl.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/start.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* 0.6 x vdd peak to peak at the output, code 18 dB from reset, two tone periods after 20 refresh periods.
* The gain from the source is 800k over 100k and the source's own 1k.
vsource source 0 dc {vdd/2} sin({vdd/2} {0.3*vdd*101/800} 10k 0 0 0)
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc {vaux}
vg0 g0_drive 0 dc {vaux}

.control
set wr_singlescale
set wr_vecnames
save v(out) i(vvdd) i(vvddo) i(vvaux)
tran 20n 360u 0 50n
wrdata thd.txt v(out) i(vvdd) i(vvddo) i(vvaux)
.endc
.end

cattail-vga gain at the four codes
.include cells/vga.spice
.include benches/vga_ctrl_digital.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/start.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* 15 mV peak on vdd/2 at 15.625 kHz, an eighth of the refresh rate, so a window of one
* tone period holds eight whole refresh periods. The first code is measured after 6
* refresh periods from the replica-held start. A code reaches the taps five periods after its bits
* move and the old tap opens a period later, so each step comes six periods before the next window.
* Read after 12 periods and 8 between windows instead, at tt on the extracted core, the codes'
* errors were 0.0282, 0.0399, 0.0669 and 0.1320 dB against 0.0343, 0.0397, 0.0669 and 0.1323 dB.
vsource source 0 dc {vdd/2} sin({vdd/2} 15m 15.625k 0 0 0)
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 pwl(0 0 224u 0 224.02u {vaux})
vg0 g0_drive 0 pwl(0 0 112u 0 112.02u {vaux} 224u {vaux} 224.02u 0 336u 0 336.02u {vaux})

.control
set wr_singlescale
set wr_vecnames
* The logic's clock, inputs and outputs, to check its taps against the RTL's.
save v(out) v(source) v(phi1) v(rst_n) v(g1) v(g0) v(hold) v(xvga.tap0) v(xvga.tap1) v(xvga.tap2) v(xvga.tap3) v(xvga.ref)
tran 20n 448u 0 100n
wrdata gain.txt v(out) v(source) v(phi1) v(rst_n) v(g1) v(g0) v(hold) v(xvga.tap0) v(xvga.tap1) v(xvga.tap2) v(xvga.tap3) v(xvga.ref)
.endc
.end

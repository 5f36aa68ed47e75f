cattail-vga gain at the four codes
.include cells/vga.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/preset.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* 15 mV peak on vdd/2 at 15.625 kHz, an eighth of the refresh rate, so a window of two
* tone periods holds 16 whole refresh periods. Each code is measured after 20 refresh
* periods of settling, and the code steps six refresh periods before each window.
vsource source 0 dc {vdd/2} sin({vdd/2} 15m 15.625k 0 0 0)
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 pwl(0 0 464u 0 464.02u {vaux})
vg0 g0_drive 0 pwl(0 0 288u 0 288.02u {vaux} 464u {vaux} 464.02u 0 640u 0 640.02u {vaux})

.control
set wr_singlescale
set wr_vecnames
save v(out) v(source)
tran 20n 816u 0 100n
wrdata gain.txt v(out) v(source)
.endc
.end

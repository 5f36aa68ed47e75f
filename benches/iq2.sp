cattail-vga second-stage quiescent current
.include cells/vga.spice
.include cells/vga_ctrl.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/start.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* No tone, 0 dB code from reset, averaged over the 10 refresh periods after 10 of settling.
* After 20 periods of settling, in 240 us copies of this deck, the figure moved by 0.27%
* at tt, 0.44% at tt and 0.45 V, 0.78% at ss_cold and 0.38% at ff_hot.
vsource source 0 dc {vdd/2}
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc 0
vg0 g0_drive 0 dc 0

.control
save i(vvddo)
* No tone. The clock edges carry breakpoints, so the step limit only spans the quiet phases.
tran 20n 160u 0 1u
* An aborted transient leaves a short time vector, and then no figure is printed.
let last = time[length(time) - 1]
if last > 159.9u
  meas tran iq2 avg i(vvddo) from=80u to=160u
  let iq2_ua = -iq2 * 1e6
  echo "iq2_ua = $&iq2_ua"
else
  echo "iq2: transient stopped at $&last s"
end
.endc
.end

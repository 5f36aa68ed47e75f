cattail-vga input offset with refresh running
.include cells/vga.spice
.include benches/vga_ctrl_digital.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/start.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* 18 dB code from reset, no tone, averaged over the seventh refresh period from the replica-held start.
* The code reaches the taps in the sixth period. Averaged over periods 7 to 10 instead, the
* figure read -0.828 mV against -0.832 mV at tt on the schematic core of commit 65dc9de.
* Averaged over periods 7 and 8, it read -0.450, -1.455 and -1.812 mV against -0.450, -1.457 and
* -1.817 mV on three mismatch samples at tt on the extracted core of commit 85e4f36.
* The op-amp's offset is read against vcm, so vcm_ref's own error is not counted:
* out - vcm = 9 x offset - 8 x (in - vcm).
vsource source 0 dc {vdd/2}
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc {vaux}
vg0 g0_drive 0 dc {vaux}

.control
save v(out) v(in) v(vcm)
* No tone. The clock edges carry breakpoints, so the step limit only spans the quiet phases.
tran 20n 56u 0 1u
* An aborted transient leaves a short time vector, and then no figure is printed.
let last = time[length(time) - 1]
if last > 55.9u
  let input_offset = (v(out) - v(vcm) + 8 * (v(in) - v(vcm))) / 9
  meas tran offset avg input_offset from=48u to=56u
  let offset_mv = offset * 1e3
  echo "offset_mv = $&offset_mv"
else
  echo "offset: transient stopped at $&last s"
end
.endc
.end

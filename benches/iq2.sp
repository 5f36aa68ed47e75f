cattail-vga second-stage quiescent current
.include cells/vga.spice
.include benches/vga_ctrl_digital.spice
.include benches/rails.spice
.include benches/fixture.spice
.include benches/start.spice
.param clock_start=0
.option num_threads=1

* STIMULUS
* No tone, 0 dB code from reset, averaged over the 4 refresh periods after 4 of settling.
* Averaged over periods 11 to 20 instead, on the schematic core of commit 65dc9de, the figure
* was 1.2% to 1.4% higher at tt (27 C and 70 C, and at 0.45 V and 0.55 V) and 1.6% lower at
* tt, 0 C.
vsource source 0 dc {vdd/2}
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc 0
vg0 g0_drive 0 dc 0

.control
save i(vvddo)
* No tone. The clock edges carry breakpoints, so the step limit only spans the quiet phases.
tran 20n 64u 0 1u
* An aborted transient leaves a short time vector, and then no figure is printed.
let last = time[length(time) - 1]
if last > 63.9u
  meas tran iq2 avg i(vvddo) from=32u to=64u
  let iq2_ua = -iq2 * 1e6
  echo "iq2_ua = $&iq2_ua"
else
  echo "iq2: transient stopped at $&last s"
end
.endc
.end

.param clock_start=0
.option num_threads=1

* STIMULUS
* 0.6 x vdd peak to peak at the output, code 18 dB from reset, two tone periods after 20 refresh periods.
* The gain from the source is 800k over 100k and the source's own 1k, until the run's own gain sets it.
* With the level read 200 us later and the window from 360 us, THD moved by 0.17 dB at tt and
* 0.23 dB at ss_cold on the extracted core of commit 85e4f36.
vsource source 0 dc {vdd/2} sin({vdd/2} {0.3*vdd*101/800} 10k 0 0 0)
vreset reset_drive 0 pwl(0 0 1u 0 1.02u {vaux})
vhold hold_drive 0 dc 0
vg1 g1_drive 0 dc {vaux}
vg0 g0_drive 0 dc {vaux}

.control
set wr_singlescale
set wr_vecnames
save v(out) v(source) v(vdd) i(vvdd) i(vvddo) i(vvaux)
* LEVEL
* The output reaches 0.6 x vdd peak to peak only if the gain is exactly 800k/101k. The run
* stops after the first tone period, reads the gain there and sets the tone for 0.6 x vdd,
* at a zero crossing of the tone so that the source takes no step.
stop when time = 150u
tran 20n 360u 0 50n
let last = time[length(time) - 1]
if last ge 149.9u
  let phase = 2 * pi * 10k * time
  let out_sine = v(out) * sin(phase)
  let out_cosine = v(out) * cos(phase)
  let source_sine = v(source) * sin(phase)
  let source_cosine = v(source) * cos(phase)
  meas tran out_s integ out_sine from=50u to=150u
  meas tran out_c integ out_cosine from=50u to=150u
  meas tran source_s integ source_sine from=50u to=150u
  meas tran source_c integ source_cosine from=50u to=150u
  let gain = sqrt(out_s^2 + out_c^2) / sqrt(source_s^2 + source_c^2)
  let middle = v(vdd)[0] / 2
  let drive = 0.3 * v(vdd)[0] / gain
  echo "level_gain = $&gain"
  alter @vsource[sin] = [ $&middle $&drive 10k 0 0 0 ]
  resume
end
wrdata thd.txt v(out) i(vvdd) i(vvddo) i(vvaux)
.endc

cattail-vga datasheet
=====================

cattail-vga is an inverting amplifier with gains of 0, 6, 12 and 18 dB that
runs its signal path from a 0.45 to 0.55 V rail on SKY130. It drives 10 pF
plus its own feedback ladder. Each gate of the two-stage op-amp sits behind a
switched-capacitor level shift, and each shift is refreshed every 8 us from a
threshold-extracting replica of its own device type on the 1.7 to 1.9 V
auxiliary rail. The shift is therefore a set fraction of the real threshold,
and the bias currents follow process and temperature with only the residue of
the threshold spread.

Every figure below comes from transistor-level simulation in which the drawn
op-amp core is extracted from its layout and the other analog blocks are
schematics with junction areas and estimated wire loads. The logic runs as
its kit cells, extracted from the kit's layout, in the power-up bench and in
the THD run at tt that gives the power. In the other runs it runs as the same
mapped cells in XSPICE digital gates with kit inverters as outputs, which
keeps CI within its time. The Python model does not exist yet.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 12 12 60

   * - Port
     - Direction
     - Function
   * - ``in``
     - input
     - signal input, DC at vdd/2, into the ladder (100 kOhm at 18 dB)
   * - ``out``
     - output
     - amplifier output, DC at vcm, for 10 pF
   * - ``vcm``
     - output
     - mid-supply reference from ``vcm_ref``, 50 kOhm Thevenin
   * - ``vdd``
     - supply
     - 0.45 to 0.55 V signal-path rail
   * - ``vddo``
     - supply
     - output-stage supply, tied to vdd on chip and kept apart for measurement
   * - ``vaux``
     - supply
     - 1.7 to 1.9 V auxiliary rail for the replicas, switches and logic, and
       the gate of the op-amp's zero resistor
   * - ``vss``
     - supply
     - ground
   * - ``phi1``, ``phi2``
     - input
     - two-phase non-overlapping refresh clock, 125 kHz, 0 to vaux
   * - ``g1``, ``g0``
     - input
     - gain code (0, 6, 12, 18 dB), 1.8 V logic, synchronised to phi1
   * - ``hold``
     - input
     - stops the refresh while asserted
   * - ``rst_n``
     - input
     - asynchronous reset to the 0 dB tap, active low

Operation
---------

A new gain code is taken only after two successive synchronised samples
agree, and the new tap closes one phi1 period before the old one opens, so
the virtual ground is never left open. The refresh enable drops two phi1
periods after ``hold`` rises.

Power-up order
--------------

vaux and the refresh clock must run for 20 refresh periods (160 us) before
vdd and the input rise. Start-up is counted from the start of vaux. Until
``refresh_gate`` detects vdd on the auxiliary rail, it holds off the refresh of
the op-amp's shifts and presets each upright gate on its replica's lo, and it
lets the refresh start in a gap between the phases. The results table gives
the time from empty capacitors for the output to settle within 5 mV of its
final waveform, the mean over the last four refresh periods of a run that
ends at 1036 us. The row that judges start-up also waits for every stored
voltage to come within 2 mV of its own final waveform, which gives 964.0 us at
tt, 996.0 us at ss_cold and 889.8 us at ff_hot. The input-pair storages are
still moving at the end of that run, so they do not settle within 2 mV in
1000 us at tt and ss_cold.

We ran the other order once, outside CI, at tt: vdd first and vaux 180 us
later, over 330 us. The worst junction was forward-biased by 257 mV, the gate
of ``ls_op`` above its replica's lo while vaux rose, and wells that follow
their gates forward-biased by 249 mV against the deep n-well while vaux was
still off. No device went over its rating (0.038 V of margin on the analog
devices). This order is not supported.

Longest hold
------------

While ``hold`` is high the stored voltages drift with the leakage of the
open switches. The ``ac`` bench prints this droop at every corner. In the CI
run of commit e9d98cf, on the extracted core, the worst shift drifts by
0.80 mV per ms at tt, 0.32 mV per ms at ss_cold and 15.58 mV per ms at ff_hot.
At 70 C a bias gate therefore moves by 5 mV within about 320 us, so we state
200 us as the longest hold at the hot end of the range and 2 ms at 27 C and
below. The input shifts drift together, so the input offset moves far less.
Neither figure counts the leakage of the isolated wells and the lo n-wells,
which the simulation lacks since the wells' diodes are not in the schematic.

Results
-------

The figures come from the run of ``.ci/run`` on a clean clone of commit
e9d98cf, and the run of commit 8200bdb read the same. The output's start-up
times come from ``signoff sim signoff/vga.toml power_up`` at each corner on
commit 4714137, with the same circuit, whose row figures read as in CI. ``.ci/run`` calls
``signoff run`` on ``signoff/vga.toml`` and ``signoff/vga_core.toml``. Every whole-circuit row runs with the core
extracted from its layout and the other analog blocks from their schematics.
Where a row runs at the three corners the worst corner is named.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 16 18

   * - Quantity
     - Limit
     - tt
     - Worst corner
     - Status
   * - Gain error, any code
     - 0.2 dB at tt, 0.5 dB
     - 0.128 dB
     - 0.144 dB (ff_hot)
     - met
   * - Power-up to an output within 5 mV, from empty capacitors. The input-pair storages do not settle within 2 mV in 1000 us at tt and ss_cold.
     - 1000 us
     - 617.7 us
     - 793.8 us (ss_cold)
     - met
   * - Refresh recovery, 20 mV both ways, 25 periods
     - 2 mV
     - not run
     - 1.72 mV (ss_cold)
     - met
   * - THD, 10 kHz, 18 dB, 0.6 x vdd p-p
     - -50 dB
     - -59.53 dB
     - -54.75 dB (ff_hot)
     - met
   * - THD at 70 C and 0.45 V
     - -50 dB
     - -51.79 dB
     - -51.57 dB (ff, vaux 1.9 V)
     - met
   * - THD on four mismatch samples
     - -50 dB
     - not run
     - -47.85 dB (ss_cold, sample 3)
     - missed
   * - THD with 1.5 mV input offset
     - -50 dB
     - not run
     - -53.07 dB (ss_cold)
     - met
   * - Closed-loop bandwidth, 18 dB
     - 200 kHz
     - 349.6 kHz
     - 247.0 kHz (ss_cold)
     - met
   * - Phase margin, every code, held
     - 55 deg
     - 76.4 deg
     - 69.9 deg (ss_cold)
     - met
   * - Phase margin, ss, 0 C, 0.45 V, low resistors and capacitors
     - 55 deg
     - not run
     - 62.0 deg
     - met
   * - Power, vdd and vaux
     - 30 uW
     - 14.0 uW
     - not run
     - met
   * - Input offset, 3 sigma, 30 samples. It is the op-amp's input offset, between the virtual ground vg and vcm. Referred to in, it is (1 + 1/G) times as large, with G the gain as a ratio, so twice at 0 dB.
     - 15 mV
     - -6.7 to +4.4 mV
     - not run
     - met
   * - Input noise, 20 Hz to 20 kHz, estimate
     - 50 uVrms
     - 40.9 uVrms
     - not run
     - met
   * - Second-stage current at 0.5 V
     - 0.5 to 2 of typical
     - 13.10 uA
     - 11.20 to 18.69 uA
     - met
   * - Second-stage current at 0.45 and 0.55 V
     - printed
     - 8.5 uA at 0.45 V
     - 6.7 to 26.9 uA
     - printed
   * - Stored-voltage change across a clip
     - 2 mV
     - 0.48 mV
     - 0.81 mV (ff_hot)
     - met
   * - Least headroom to a device rating
     - 0 V
     - -0.054 V
     - -0.163 V (ff_hot)
     - missed
   * - Largest junction forward bias
     - 25 mV
     - 841 mV
     - 841 mV (tt)
     - missed
   * - Refresh spur
     - -60 dBc (stretch)
     - -25.8 dBc
     - -22.5 dBc (ss_cold)
     - missed

Supporting figures
------------------

In the same CI run the noise estimate is 34.0 uVrms from ``.noise`` of
the held circuit at 18 dB plus 22.8 uVrms of sampled kT/C from the two
20 pF input storage capacitors, summed in power. The virtual-ground
capacitance read by ``ac`` at the 0 dB code, with that code's lead capacitor,
is 1.24 pF at ss_cold on the extracted core. The drawn core measures
384,209 um2 and carries 11,274 fF of extracted wiring. After a start 20 mV
off in either direction, every storage is within 1.72 mV of its
replica pair after 25 refresh periods at ss_cold.

Open items
----------

The rows that are still missed stand in the pending list with their figures.
The worst junction is a clamp node of a gate-side switch, which the rising
vaux lifts above its lo n-well at power-up, and every kit flip-flop alone
forward-biases a junction by 205 to 256 mV at its clock edge, so the junction
row cannot be met with the kit's cells. The worst rating headroom is the inner
node of a slow drive-side inverter, which rises past vaux at an edge at
ff_hot, and the kit flip-flops lift a feedback node past vaux at their falling
clock edge. The refresh spur is -29.1 to -22.5 dBc and is left for the
step that cuts it at its cause. One of the four THD mismatch samples misses
at ss_cold, since its input offset takes the headroom that the THD budget
leaves, and the offset is not yet cut at its cause.

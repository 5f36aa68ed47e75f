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

Every figure below comes from transistor-level simulation of the schematic
with junction areas and estimated wire loads. Nothing has been drawn or
extracted yet, and the Python model does not exist yet.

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
     - 1.7 to 1.9 V auxiliary rail for the replicas, switches and logic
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
the time for the storage voltages and the output to settle from empty
capacitors.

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
run of commit 34212ad the worst shift drifts by 1.9 mV per ms at tt, 0.8 mV
per ms at ss_cold and 34.7 mV per ms at ff_hot. At 70 C a bias gate therefore
moves by 5 mV within about 140 us, so we state 100 us as the longest hold at
the hot end of the range and 2 ms at 27 C and below. The input shifts drift
together, so the input offset moves far less. Neither figure counts the
leakage of the isolated wells, which the simulation lacks since the wells'
diodes left the schematic for LVS.

Results
-------

The figures come from the run of ``.ci/run`` on a clean clone of commit
34212ad, which calls ``signoff run`` on ``signoff/vga.toml`` and
``signoff/vga_core.toml``. The whole-circuit rows simulate the core from its
schematic, and the phase margin of the core's configuration is on the
extracted core. Where a row runs at the three corners the worst corner is
named. The worst rating and junction pairs lie inside the logic's kit cells.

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
     - 0.138 dB
     - 0.166 dB (ff_hot)
     - met
   * - THD, 10 kHz, 18 dB, 0.6 x vdd p-p
     - -50 dB
     - -57.8 dB
     - no figure at ff_hot, swing 1.21% low (-50.95 dB from its waveform)
     - missed
   * - THD on four mismatch samples
     - -50 dB
     - not run
     - -37.0 to -48.6 dB (ss_cold)
     - missed
   * - THD with 1.5 mV input offset
     - -50 dB
     - not run
     - -54.0 dB (ss_cold)
     - met
   * - Closed-loop bandwidth, 18 dB
     - 200 kHz
     - 381 kHz
     - 267 kHz (ss_cold)
     - met
   * - Phase margin, every code, held
     - 55 deg
     - 76.5 deg
     - 73.9 deg (ss_cold)
     - met
   * - Phase margin, extracted core
     - 55 deg
     - 60.0 deg
     - 57.9 deg (ss_cold)
     - met
   * - Power, vdd and vaux
     - 30 uW
     - 12.0 uW
     - not run
     - met
   * - Input offset, 3 sigma, 30 samples
     - 15 mV
     - -4.8 to +6.3 mV
     - not run
     - met
   * - Input noise, 20 Hz to 20 kHz, estimate
     - 50 uVrms
     - 43.5 uVrms
     - not run
     - met
   * - Second-stage current at 0.5 V
     - 0.5 to 2 of typical
     - 10.4 uA
     - 8.4 to 13.6 uA
     - met
   * - Second-stage current at 0.45 and 0.55 V
     - printed
     - not run
     - 5.3 to 19.0 uA
     - printed
   * - Start-up from empty capacitors
     - 1000 us
     - 900 us
     - 1004 us (ss_cold)
     - missed
   * - Stored-voltage change across a clip
     - 2 mV
     - 2.30 mV
     - 3.96 mV (ff_hot)
     - missed
   * - Least headroom to a device rating
     - 0 V
     - -0.22 V
     - -0.28 V (ff_hot)
     - missed
   * - Largest junction forward bias
     - 25 mV
     - 423 mV
     - 428 mV (ff_hot)
     - missed
   * - Refresh spur
     - -60 dBc (stretch)
     - -43.2 dBc
     - not run
     - missed

Supporting figures
------------------

In the same CI run the noise estimate is 37.1 uVrms from ``.noise`` of the
held circuit at 18 dB plus 22.9 uVrms of sampled kT/C from the two 20 pF input
storage capacitors, summed in power. The virtual-ground capacitance read by
``ac`` at the 0 dB code, with that code's lead capacitor, is 0.47 to 0.59 pF
over the corners on the schematic core. The tail device M5 keeps only 4.2 mV
of Vds - Vdsat at ss_cold, against 23 mV at tt and 43 mV at ff_hot. The
20 pF storage capacitors read 17.8 pF at ff_hot and 22.4 pF at ss_cold, where
the MIM capacitance is low and high.

Open items
----------

The rows that are still missed stand in the pending list with their figures.
The worst device-rating pair and the largest forward bias both lie inside the
kit's standard cells of ``vga_ctrl``, now simulated from the kit's own layout
with junctions and wiring, whose stack nodes are coupled past the rails in the
code steps. On the analog devices the worst forward bias is the gate of
``ls_inn`` rising above its replica's lo once the power-up preset lets go.
Start-up at ss_cold takes 1004 us, 4 us over the limit, since the 20 pF input
storage fills more slowly. THD on mismatch samples at ss_cold misses by a wide
margin, because the offset that the refresh builds from its charge-injection
mismatch is large and has not settled within the window. The clip in
``power_up`` still moves the stored voltage of ``ls_op`` by more than the 2 mV
that the project allows at ff_hot. The whole-circuit benches simulate the
core from its schematic, and only the phase margin is held on the extracted
core.

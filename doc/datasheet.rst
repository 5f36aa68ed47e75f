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
op-amp core is extracted from its layout, the logic's kit cells from the kit's
layout, and the other blocks are schematics with junction areas and estimated
wire loads. The Python model does not exist yet.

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
run of commit 71869fc, on the extracted core, the worst shift drifts by
1.5 mV per ms at tt, 0.7 mV per ms at ss_cold and 26.6 mV per ms at ff_hot
(34.7 mV per ms on the schematic core). At 70 C a bias gate therefore moves
by 5 mV within about 190 us, so we state 100 us as the longest hold at
the hot end of the range and 2 ms at 27 C and below. The input shifts drift
together, so the input offset moves far less. Neither figure counts the
leakage of the isolated wells, which the simulation lacks since the wells'
diodes left the schematic for LVS.

Results
-------

The figures come from the green run of ``.ci/run`` on a clean clone of
commit 71869fc, with the circuits of commit 3a62de9, which calls ``signoff run`` on ``signoff/vga.toml`` and
``signoff/vga_core.toml``. Every whole-circuit row runs with the core
extracted. Where a row runs at the three corners the worst corner is named.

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
     - 0.133 dB
     - 0.153 dB (ff_hot)
     - met
   * - THD, 10 kHz, 18 dB, 0.6 x vdd p-p
     - -50 dB
     - -56.1 dB
     - -52.3 dB (ff_hot)
     - met
   * - THD on four mismatch samples
     - -50 dB
     - not run
     - -45.9 to -53.4 dB (ss_cold)
     - missed
   * - THD with 1.5 mV input offset
     - -50 dB
     - not run
     - -49.5 dB (ss_cold)
     - missed
   * - Closed-loop bandwidth, 18 dB
     - 200 kHz
     - 390 kHz
     - 270 kHz (ss_cold)
     - met
   * - Phase margin, every code, held
     - 55 deg
     - 60.3 deg
     - 57.2 deg (ss_cold)
     - met
   * - Power, vdd and vaux
     - 30 uW
     - 10.9 uW
     - not run
     - met
   * - Input offset, 3 sigma, 30 samples
     - 15 mV
     - -10.0 to +6.5 mV
     - not run
     - met
   * - Input noise, 20 Hz to 20 kHz, estimate
     - 50 uVrms
     - 40.85 uVrms
     - not run
     - met
   * - Second-stage current at 0.5 V
     - 0.5 to 2 of typical
     - 7.68 uA
     - 6.15 to 11.35 uA
     - met
   * - Second-stage current at 0.45 and 0.55 V
     - printed
     - 5.2 to 11.1 uA
     - 4.0 to 15.8 uA
     - printed
   * - Start-up from empty capacitors
     - 1000 us
     - 1004 us
     - 1004 us (every corner)
     - missed
   * - Stored-voltage change across a clip
     - 2 mV
     - 3.20 mV
     - 2.08 mV (ss_cold)
     - missed
   * - Least headroom to a device rating
     - 0 V
     - -0.062 V
     - -0.175 V (ff_hot)
     - missed
   * - Largest junction forward bias
     - 25 mV
     - 299 mV
     - 314 mV (ss_cold)
     - missed
   * - Refresh spur
     - -60 dBc (stretch)
     - -22.8 dBc
     - -21.6 dBc (ss_cold)
     - missed

Supporting figures
------------------

In the same CI run the noise estimate is 33.9 uVrms from ``.noise`` of the
held circuit at 18 dB plus 22.8 uVrms of sampled kT/C from the two 20 pF input
storage capacitors, summed in power. The virtual-ground capacitance read by
``ac`` at the 0 dB code, with that code's lead capacitor, is 1.24 pF at
ss_cold on the extracted core. The drawn core measures 420,150 um2 and
carries 10,922 fF of extracted wiring. While held, the stored voltages droop
by at most 1.5, 0.7 and 26.6 mV per ms at tt, ss_cold and ff_hot.

Open items
----------

The rows that are still missed stand in the pending list with their figures.
The refresh glitch grew about fourfold with extraction. Its causes are the
charge of the flying capacitors' plates to the substrate and the coupling
between the clamped switch gates, and a cure that pre-charged the plates cut
the spur to -31 dBc but railed two of four mismatch samples, so it is not in
the circuit. The glitch takes the margin of THD with offset and on the
mismatch samples. The worst junction
lies in a stacked node of the kit's standard cells, and every kit flip-flop
alone forward-biases a junction by 205 to 256 mV at its clock edge, so the
junction row cannot be met with the kit's cells. On the analog devices the
worst forward bias is the gate of ``ls_op`` above its replica's lo in the
start-up run, and the worst rating headroom is the drive-side switch gate of
``ls_op`` at ff_hot. Start-up takes 1004 us. At ss_cold the fill of the
stored voltages stalls, since the gate-side switch of each level shift sees
its source well above its body and loses its drive as the storage fills, and
the output still sits at ground at 1000 us. The clip in ``power_up``
still moves a stored voltage by 3.2 mV at tt.

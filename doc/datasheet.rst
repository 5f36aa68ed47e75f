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
vdd and the input rise. Start-up is counted from the start of vaux. The
results table gives the time for the storage voltages and the output to settle
from empty capacitors.

Crossings
=========

The specification's corners put slow transistors with cold and the low supply,
and fast ones with hot and the high supply. The rows ``thd_hot_low_tt``,
``thd_hot_low_ss`` and ``thd_hot_low_ff`` of the amplifier's configuration run
THD at 70 C and 0.45 V with each kind of transistor in CI, since that pairing
leaves the crests the least headroom in units of kT/q. The ff one is the
``ff_hot_low_supply`` crossing below.

The other runs here are made outside CI by ``make crossings``, which writes
``build/crossings/crossings.toml`` (the project's configuration with three more
corners) and runs ``signoff sim build/crossings/crossings.toml BENCH --corner
CORNER`` for the benches ``gain``, ``thd``, ``ac`` and ``iq2``, two at a time,
THD at each crossing's own supply and temperature. Slow and cold is the
ss_cold corner itself, which CI runs.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Resistors and capacitors
     - Temperature
     - vdd
     - vaux
   * - ``ff_hot_low_supply``
     - ff
     - low
     - 70 C
     - 0.45 V
     - 1.9 V
   * - ``ss_cold_low_rc``
     - ss
     - low
     - 0 C
     - 0.45 V
     - 1.7 V
   * - ``ff_hot_high_rc``
     - ff
     - high
     - 70 C
     - 0.55 V
     - 1.9 V

Runs of the present circuit
---------------------------

We ran each bench of ``make crossings`` alone with ``signoff sim
build/crossings/crossings.toml BENCH --corner CORNER`` on commit 1a71c90, with
every row on the extracted core. THD at ``ff_hot_low_supply`` is the CI row
``thd_hot_low_ff``, run with ``signoff sim signoff/vga.toml thd --corner
ff_hot --samples 0 --at vdd=0.45 --at temp=70`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_low_rc``
     - ``ff_hot_high_rc``
   * - worst gain error
     - 0.181 dB
     - 0.160 dB
     - 0.123 dB
   * - THD at 18 dB
     - -51.62 dB
     - -56.68 dB
     - -55.58 dB
   * - refresh spur
     - -25.8 dBc
     - -24.8 dBc
     - -26.5 dBc
   * - least phase margin
     - 63.1 deg
     - 54.4 deg
     - 79.1 deg
   * - bandwidth at 18 dB
     - 379.5 kHz
     - 467.6 kHz
     - 291.4 kHz
   * - iq2 at 0.45 V and 0.55 V
     - 13.1 and 26.9 uA
     - 12.4 and 27.4 uA
     - 11.3 and 23.6 uA

The passives-against-transistors crossing at ss misses the phase margin at the
0 dB code, 54.4 degrees against 55 (design review C12), and stands in the
pending list. Every other figure meets its limit, apart from the refresh spur,
whose -60 dBc is a stretch that no corner meets.

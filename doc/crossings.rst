Crossings
=========

The specification's corners put slow transistors with cold and the low supply,
and fast ones with hot and the high supply. The rows ``thd_hot_low_tt``,
``thd_hot_low_ss`` and ``thd_hot_low_ff`` of the amplifier's configuration run
THD at 70 C and 0.45 V with each kind of transistor in CI, since that pairing
leaves the crests the least headroom in units of kT/q. The ff one is the
``ff_hot_low_supply`` crossing below. The row ``pm_slow_cold_low_rc`` runs
``ac`` at ss_cold with the bench parameter ``low_rc`` at 1, which moves the
resistors and capacitors to their low corner, so CI judges the phase margin
and bandwidth of the ``ss_cold_low_rc`` crossing.

The other runs here are made outside CI by ``make crossings``, which writes
``build/crossings/crossings.toml`` (the project's configuration with three more
corners) and runs ``signoff sim build/crossings/crossings.toml BENCH --corner
CORNER`` for the benches ``gain``, ``thd``, ``ac`` and ``iq2``, two at a time,
THD at each crossing's own supply and temperature and ``ac`` with ``low_rc``
at 0. Slow and cold is the ss_cold corner itself, which CI runs.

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
build/crossings/crossings.toml BENCH --corner CORNER`` on commit bcb2ef4,
with every row on the extracted core. The phase margin and bandwidth at
``ss_cold_low_rc`` come from the row ``pm_slow_cold_low_rc``, run with
``signoff sim signoff/vga.toml ac --corner ss_cold`` on the same commit.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_low_rc``
     - ``ff_hot_high_rc``
   * - worst gain error
     - 0.182 dB
     - 0.160 dB
     - 0.124 dB
   * - THD at 18 dB
     - -51.57 dB
     - -56.62 dB
     - -55.52 dB
   * - refresh spur
     - -25.8 dBc
     - -24.8 dBc
     - -26.6 dBc
   * - least phase margin
     - 70.2 deg
     - 62.0 deg
     - 85.3 deg
   * - bandwidth at 18 dB
     - 360.9 kHz
     - 439.5 kHz
     - 279.6 kHz
   * - iq2 at 0.45 V and 0.55 V
     - 13.1 and 26.9 uA
     - 12.4 and 27.4 uA
     - 11.3 and 23.6 uA

Every figure meets its limit, apart from the refresh spur, whose -60 dBc is a
stretch that no corner meets.

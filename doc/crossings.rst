Crossings
=========

The specification's corners put slow transistors with cold and the low supply,
and fast ones with hot and the high supply. These runs take the crossings that
the three corners leave out. They are made outside CI by ``make crossings``,
which writes ``build/crossings/crossings.toml`` (the project's configuration with
three more corners) and runs ``signoff sim build/crossings/crossings.toml BENCH
--corner CORNER`` for the benches ``gain``, ``thd``, ``ac`` and ``iq2``, two at a
time. Slow and cold is the ss_cold corner itself, which CI runs.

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

First run
---------

We ran ``make crossings`` on the first circuit (the circuits of commit 9f4c0c8)
with the benches that start every run from its own replica pairs and drive
0.6 x vdd through the real 18 dB gain. It took 40 minutes on 2 workers while
other runs shared the machine.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
     - ``ss_cold_low_rc``
     - ``ff_hot_high_rc``
   * - worst gain error
     - 0.216 dB
     - 0.162 dB
     - 0.138 dB
   * - THD at 18 dB
     - no figure (swing 1.61% low), -49.3 dB read from its waveform
     - -57.7 dB
     - -51.7 dB
   * - refresh spur
     - -39.7 dBc
     - -39.0 dBc
     - -40.5 dBc
   * - least phase margin
     - 64.4 deg
     - 57.7 deg
     - 80.6 deg
   * - bandwidth at 18 dB
     - 404 kHz
     - 487 kHz
     - 307 kHz
   * - iq2 at 0.45 V and 0.55 V
     - 9.6 and 19.3 uA
     - 6.6 and 15.5 uA
     - 7.9 and 16.3 uA

The fast, hot, low-supply crossing misses twice. Its output swing is 1.61%
under 0.6 x vdd, so the ``thd`` bench gives no figure, and the THD that its
waveform holds is -49.3 dB, over the -50 dB limit. Its 18 dB gain error of
0.216 dB meets the 0.5 dB of every corner. The passives-against-transistors
crossing at ss keeps 57.7 degrees of phase margin, above the 55 degree limit
and under our 60 degree target. Started from its own replica pairs, the fast,
hot, low-supply run no longer sits at the rail, as it did when it started from
the slow corner's table of storage voltages.

Second run, extracted core
--------------------------

We started ``make crossings`` again on commit 756c03e, with every row on the
extracted core, and stopped it after the fast, hot, low-supply crossing to
leave the machine to other runs. The other two crossings were not run again.
That run still took the four mismatch samples of ``thd`` at the crossing, which
``make crossings`` now leaves to CI's ss_cold.

.. list-table::
   :header-rows: 1

   * - Figure
     - ``ff_hot_low_supply``
   * - worst gain error
     - 0.209 dB
   * - THD at 18 dB
     - -47.4 dB, swing 0.2705 V for 0.2700 V
   * - refresh spur
     - -23.2 dBc
   * - least phase margin
     - 57.3 deg
   * - bandwidth at 18 dB
     - 381 kHz
   * - iq2 at 0.45 V and 0.55 V
     - 8.2 and 15.9 uA

THD still misses at this crossing, now with the swing right. The third
harmonic sets it (-49.2 dB, the second -52.9 dB). The output's mean sits 10
mV under mid-supply and its lower crest comes within 43 mV of ground, so the
output stage compresses there.

Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. They worked concrete cases through it by reading
and arithmetic with the kit's numbers, and ran no simulation. A second review
of the plan and the specification followed, also by reading alone. Every fix
below is in the design, and no limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - R1
     - At the 0 dB code the tap sees 225 kOhm and the virtual ground carries
       0.12 pF (up to 0.3 pF extracted), a pole that costs 13 to 30 degrees of
       phase margin on top of the output pole.
     - serious
     - A phase-lead MIM capacitor of about Cvg x Rin/Rf across each code's
       feedback segment, switched with its tap.
     - ``ac`` prints ``pm_deg`` and the virtual-ground capacitance at all four
       codes at every corner. The extracted run comes with the drawn core.
   * - R2
     - With the kit's thresholds (pfet_01v8 near -1.0 V) a shift of 0.6 VT puts
       the input pair's tail above vdd, and ls_tail sits below ground without
       an isolated switch.
     - serious
     - Shift table rebuilt from the kit's VT. Every PMOS gate sits below
       ground, and every switch that touches one is an nfet_g5v0d10v5 in its
       own isolated p-well.
     - ``ac`` prints every gate voltage and each op-amp device's Vds - Vdsat
       at every corner, tt and ss_cold among them. ``power_up`` holds the
       rating and junction rows.
   * - R3
     - A held gate biased through 1 TOhm settles halfway to the substrate
       because ngspice puts gmin across every junction, and the logic starts
       from a DC point with no clock history.
     - serious
     - Each storage capacitor is held by a source at its read voltage behind
       a noiseless 10 MOhm resistor, and every node starts from a ``.nodeset``
       read at the end of the settling transient.
     - ``ac`` and ``noise`` fail when a held gate is more than 1 mV from its
       read value or a logic output is not within 10% of a rail.
   * - R4
     - A clipping output pulls a PMOS gate further below ground, so an off
       switch with its gate at vss conducts, and a shared p-well
       forward-biases when the output clips the other way.
     - serious
     - nfet_g5v0d10v5 switches alone on below-ground nodes, each level shift
       in its own p-well tied to its own gate node.
     - ``power_up`` clips the output in both directions at every corner. It
       holds the junction row and the project's row ``overload_shift`` (2 mV).
   * - R5
     - At ss_cold the class-AB residue falls by 69 to 87 mV, so the output
       current falls to 0.25 to 0.46 of typical and the output pole drops
       toward the crossover.
     - serious
     - The output pole is designed from the ss_cold current.
     - ``ac`` prints Iq2 and the frequency where the loop's phase reaches
       -135 degrees at every corner and code.
   * - R6
     - With the old table the mirror drain sat near ground, so A0 was about
       50 dB and the 18 dB gain error exceeded the 0.2 dB of ``gain_tt``.
     - serious
     - NMOS drive nodes at 0.12 V or more at ss_cold, A0 budgeted at 57 dB or
       more at tt.
     - The ``gain`` rows, and the Vds - Vdsat print of M3 and M4 in ``ac``.
   * - R7
     - The replicas cannot reach a gate below ground, so each flying
       capacitor's plate jumps about 0.5 V every phi2, which shifts the stored
       voltage and puts a refresh spur on the virtual ground.
     - minor
     - The flying capacitor's low-parasitic plate faces the gate.
     - ``thd`` prints ``spur_dbc``. ``power_up`` prints each stored voltage at
       every corner.
   * - R8
     - At ss_cold the loop gain at 10 kHz is 26.5 dB and a 0.6 x supply swing
       leaves 3.8 kT/q of drain headroom, so the output devices enter triode
       at the peaks.
     - minor
     - Output devices near an inversion coefficient of 1.
     - ``thd`` at every corner, and at 0.45 V and 70 C (C11).
   * - R9
     - Separate synchronisers on the gain bits can show a third code for one
       period when both bits change.
     - minor
     - A new code is taken only when two successive synchronised samples
       agree.
     - ``power_up`` skews the bits across a phi1 edge on transistors and holds
       the project's row ``code_skew``. The logic bench comes later and stands
       in the pending list.
   * - R10
     - The NMOS load's flicker noise at the area set by offset takes more than
       the op-amp's share of the noise budget.
     - minor
     - NMOS load at 25 um2 or more.
     - ``noise`` at tt.
   * - R11
     - At the low MIM corner a 4 pF storage capacitor measures 3.5 pF.
     - minor
     - Every storage capacitor drawn at 4.5 pF or more.
     - ``ac`` prints each storage capacitance at every corner, ff_hot (cap
       low) among them.
   * - R12
     - At a shift of 0.6 VT in weak inversion the Iq2 ratio reaches 2.3 and
       0.5 at the corners.
     - minor
     - A shift of 0.75 VT or more on ls_on and ls_op, output devices near an
       inversion coefficient of 1.
     - The ``iq2`` rows and the two ratio goals.

Second review
-------------

The second review read the plan and the specification again and worked three
cases through them. Each held for the plan as it then stood.

.. list-table::
   :header-rows: 1
   :widths: 6 40 10 30 30

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
   * - S1
     - The refresh switches below ground were driven between vss and vaux, so
       an off switch on ls_op saw Vgs of +0.5 V. A clip that pulls the gate
       node to -0.75 V brings that near the threshold of nfet_g5v0d10v5, and
       the leak drains the shift within a 25 us clip.
     - serious
     - Each switch below ground is driven through a coupling capacitor and
       clamped to its own p-well, so an off switch sits at Vgs near zero
       wherever its node goes. The clamp and switch drives come from a
       non-overlapping pair.
     - ``power_up`` clips the output both ways at every corner and holds the
       project's row ``overload_shift`` (2 mV).
   * - S2
     - At 18 dB an input offset reaches the output times 9. The planned 6 mV
       of offset moves the output 54 mV, which at ss_cold leaves the trough
       of a 0.27 V swing 36 mV from ground, and THD falls to about -35 dB.
       The thd row runs without offset, so it cannot see this.
     - serious
     - The offset budget is 1.5 mV at 3 sigma.
     - The project's row ``thd_offset`` runs the 18 dB THD bench at ss_cold
       with 1.5 mV of input offset in each sign and holds -50 dB.
   * - S3
     - The plan set no rail order. With vdd up first and the storage
       capacitors empty, the input-pair gate nodes and their p-wells sit at
       0.25 V against a replica output at 0 V, a forward bias of 0.25 V for
       several refresh periods.
     - serious
     - vaux and the refresh clock run for 20 periods before vdd and the
       input rise, as the datasheet states, and start-up is counted from
       vaux.
     - The start-up run of ``power_up`` uses that order and scans every
       junction over the whole run.

Review of the first circuit
---------------------------

The third review read the landed first circuit, its benches and its recorded
figures, and ran four single benches at crossings. Its entries C1 to C12 are
below with what we changed, the test or run that covers each, and whether the
entry held when we last ran it. A run named here is a single-bench run
(``signoff sim``) unless it says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Held
   * - C1
     - The charge that the gate-side switch leaves settles as q/Cf, so its
       mismatch between the two input shifts becomes offset, and THD had
       never run with mismatch.
     - serious
     - Input storage of 20 pF with Cf of 2.5 pF, which halves q/Cf. The
       injection mismatch itself is not cut yet.
     - The project row ``thd_mismatch``, THD at 18 dB on four fixed-seed
       samples at ss_cold, each judged (-52.3, -45.9, -53.4 and -50.05 dB on
       the extracted core in the CI run of commit 3a62de9). The ``offset``
       row, 30 samples (-10.0 to +6.5 mV at 3 sigma in the same run).
     - no
   * - C2
     - The refresh spur from the flying capacitors' bottom plates.
     - serious
     - ``make spur-split`` runs the THD deck with each shift refreshing alone.
       The input shifts are the largest terms, near -28 dBc each, and they
       largely cancel. Equal kick impedances moved the spur by 0.3 dB only and
       were dropped. On the extracted core the spur rose to -21.6 dBc, and
       leaving groups of extracted capacitors out put it on the plate and
       switch-gate nets of the input shifts and the output PMOS shift
       (failure notes). Folded copies then showed two causes, the flying
       plates' charge to the substrate entering through the gate side and the
       coupling between the clamped switch gates. A pre-charge of the
       drive-side plates with vss shields took the spur to -31 dBc at tt and
       THD with offset to -52.3 dB, but two of the four mismatch samples
       railed, so it is not in the circuit.
     - ``make spur-split``, and ``thd`` prints ``spur_dbc`` at every corner.
     - no
   * - C3
     - The tail M5 near triode at ss_cold and at the crossing.
     - serious
     - None yet.
     - ``ac`` prints each op-amp device's Vds - Vdsat (M5 keeps 4.45 mV at
       ss_cold in a single ``ac`` run on the schematic core),
       and ``make crossings`` runs ``ac`` at ss with low resistors and
       capacitors.
     - no
   * - C4
     - The class-AB current follows vddo.
     - serious
     - None in the circuit. The current is printed at both ends of the supply
       range.
     - The project row ``iq2_supply`` prints iq2 at 0.45 and 0.55 V at every
       corner. ``make crossings`` runs PM, bandwidth and THD at ff, 70 C,
       0.45 V.
     - printed
   * - C5
     - Junctions forward-biased at power-up in either rail order.
     - serious
     - ``refresh_gate`` holds the refresh of the op-amp's shifts until vdd is
       detected, presets the upright gates on their replica's lo, and starts
       the refresh in a phase gap. The NMOS shifts are turned round with their
       wells on vss. A well selector was tried and dropped (failure notes).
     - The start-up run of ``power_up``, scanned whole, in the rows
       ``junction`` and ``rating``. The other order was run once outside CI.
     - no (299 to 310 mV on the analog devices, extracted core)
   * - C6
     - The logic's kit cells were simulated with no junctions or wiring.
     - serious
     - The kit cells are simulated from their own layout, extracted by
       signoff in every run. Synthesis maps only cells with at most two
       devices in series, since an ``a32o_2`` stack was pumped 0.42 V below
       ground. Gear, the femtofarad on every node and a charge tolerance of
       1 fC stay, since without them a flip-flop took a wrong state (failure
       notes). The tolerance was 0.1 fC before, at about a third more CPU
       time.
     - The rows ``rating`` and ``junction`` over every device, and the gain
       bench's check of the taps against the RTL's sequence.
     - yes, though the rows stay unmet inside the kit cells
   * - C7
     - Every run started from a table of storage voltages picked by the
       supply value.
     - serious
     - Every run starts from a first operating point in which each gate is
       held at its drive node less its own replica pair's voltage, in the
       same run, corner and sample (``benches/start.py``). A start from a
       geometric series through three early reads was tried and dropped,
       since the tail and output shifts drift with their replicas' slow
       settling (failure notes).
     - The fast, hot, low-supply THD run that sat at the rail now settles
       (``make crossings``). Doubling the settle at tt moved THD by 0.59 dB
       and iq2 by 3.5% on the first circuit, so the THD half does not hold
       yet. On the extracted core twice the settle moves iq2 by 0.27 to
       0.78% (160 us runs), the offset by 1.4% (80 us) and the phase margin
       at ss_cold by 0.13 degrees (10-period settle), in copies of the decks
       (failure notes). With the level read 200 us later and the THD
       window from 360 to 560 us instead of 160 to 360 us, THD read
       -56.04 dB at tt and -54.90 dB at ss_cold, against -55.87 and
       -54.67 dB, and the spur moved by under 0.1 dB (copies of the THD
       bench on commit 85e4f36, ``signoff sim ... thd --samples 0``).
     - yes
   * - C8
     - The THD source was sized for a gain of 8, not 800k/101k.
     - minor
     - ``thd`` and ``thd_offset`` read the gain over the first tone period
       and set the tone for 0.6 x vdd at a zero crossing, and fail when the
       swing is more than 1% off 0.6 x vdd.
     - ``thd`` prints ``swing_v``, with tests of the check and of the tone
       level on a stand-in of known gain.
     - yes
   * - C9
     - Thin margins in noise, THD at ff_hot and start-up.
     - minor
     - 20 pF input storage.
     - The rows themselves. In the CI run of commit 3a62de9, extracted,
       noise is 40.9 uVrms at tt (49.3 before the 20 pF storage), THD is
       -52.3 dB at ff_hot after the first stage's load was recentred, and
       start-up is 1004 us at every corner, over the limit. At ss_cold the
       start-up from empty capacitors stalls, since the gate-side switch of
       each level shift loses its drive as the storage fills (failure
       notes).
     - in part
   * - C10
     - Nothing bounded how long ``hold`` may last.
     - minor
     - The droop is measured while held.
     - ``ac`` prints ``droop_mv_per_ms`` for every shift at every corner
       (1.5, 0.7 and 26.7 mV per ms at tt, ss_cold and ff_hot in the CI run
       of commit 3a62de9). The datasheet states the longest hold.
     - yes
   * - C11
     - THD misses at 70 C and 0.45 V with tt, ss and ff transistors.
     - serious
     - M6 three times as wide behind a lower shift, so the lower crest keeps
       it nearer saturation.
     - The rows ``thd_hot_low_tt``, ``thd_hot_low_ss`` and
       ``thd_hot_low_ff``.
     - yes
   * - C12
     - Phase margin thin at ss, 0 C, 0.45 V with low resistors and
       capacitors.
     - serious
     - The zero resistor is a triode NMOS on vaux, whose resistance follows
       the transistors rather than the passives.
     - The row ``pm_slow_cold_low_rc``.
     - yes

Review of the drawn core
------------------------

The fourth review read the landed tree after the core was drawn, with every
row on the extracted core, and ran a DC check of one kit switch and a copy of
the offset deck started with one input storage 20 mV off. Its entries D1 to D6
are below with what we changed, the test or run that covers each, and whether
it held. Figures named as a CI run come from the clean-clone run of
``.ci/run`` on commit c1bf0e5, and the others from single-bench runs
(``signoff sim``) that name their commit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Held
   * - D1
     - The gate-side switch of each PMOS-gate shift had its body a shift
       below its source and passed nanoamps, so each storage kept the state
       that the run's start wrote into it.
     - serious
     - The gate-side switch is a pfet_01v8 in its own n-well on the
       replica's lo, its gate kicked below lo and clamped to lo from above.
       A PMOS joins the replica-side switch, since the P replica's hi sits
       near 0.89 V at ss_cold. The two NMOS-gate shifts are a new cell
       (``level_shift_n``) of thin-oxide switches driven from vaux. The input
       flying capacitors went from 2.5 to 3.5 pF and ls_tail's from 0.56 to
       2.25 pF, and the layout keeps each gate-side plate's wiring to 3.4 to
       4.4 fF (failure notes).
     - The project row ``recovery``: every storage started 20 mV above and
       then below its replica pair, half the difference of the two errors
       after 25 periods, at most 2 mV, at ss_cold on the extracted core
       (1.73 mV at the worst, ls_op, and every storage within 1.8 mV of its replica pair in both runs, in the CI run). The bench prints V(top) - V(lo) at the end of phi1 and
       V(top) - V(g) at the end of phi2 for every shift (a few microvolts on
       the schematic core of commit b17eb23 at all three corners). The planted
       fault ``weak_gate_kick`` drew the switch's coupling capacitor 0.6 um
       a side. In the CI run the fault's copy kept the drawn core of the clean tree
       and the row did not move, so the fault now redraws the core. Drawn 2,
       3 and 4 um a side, the patched copy stopped the bench with ls_inp 21.4,
       21.4 and 15.4 mV off its replica pair and no figure, which is no catch,
       so the fault draws it 5 um a side. A single recovery run at ss_cold of
       that copy missed the row at 4.36 mV (ls_op).
     - yes
   * - D2
     - ``power_up`` judged start-up against its own last periods, so a stall
       could pass.
     - serious
     - ``startup_us`` counts to the last instant at which a stored voltage is
       2 mV, or the output 5 mV, off its final waveform, and the bench fails
       when a stored voltage ends more than 10 mV from its replica pair. It
       prints each shift's residue.
     - ``power_up`` at every corner. In the CI run start-up took 964, 996 and 890 us at tt, ss_cold and ff_hot, over our 700 us target, and every storage ended within 5.9 mV of its replica pair. A copy with the coupling capacitor of each PMOS-gate shift's gate-side switch on vss instead of its drive, so that the switch is never kicked on, failed the bench at tt: ls_inp, ls_inn, ls_tail and ls_op went flat 416, 416, 356 and 411 mV below their replica pairs, and no start-up figure was printed (``signoff sim signoff/vga.toml power_up --corner tt`` on commit 85e4f36 with that patch and the core redrawn, run once outside CI).
     - yes
   * - D3
     - The preset lets go with no margin and nothing fills the storage fast.
     - serious
     - None in the release order yet. The larger flying capacitors of the
       input shifts and ls_tail fill faster. The input storage fills at the
       pace of the input replica, whose 10 MOhm string lets its pair sag as
       the flying capacitors draw on it. A trial with every P replica string
       at 2.5 MOhm (0.4 uA) settled the start-up at 778 us at tt instead of
       964 us (``signoff sim`` with ngspice's bypass on, which we later
       dropped), but the replica's own current then rests on the resistors'
       spread, and its corners were not run, so it is not kept. A boost of
       the P replica pairs from matched copies read 841.9 us at ss_cold
       against 996 us, since the refresh's plate load sags the pairs below
       the copies' level (failure notes), and it was not kept either.
     - ``power_up`` prints each PMOS-gate shift's largest gate-over-lo bias
       with its time, and the times at which preset falls and the refresh
       starts. In the CI run the refresh starts under preset with the PMOS gates 570 to 912 mV over lo (ref_core at 217 us and preset falling at 227 us at tt). The rows ``startup`` and ``junction``.
     - no
   * - D4
     - The flying plates' charge lands on unequal impedances and sets the
       refresh spur.
     - serious
     - Left for the spur step, which follows the model. The layout change of
       D1 took the gate-side plates' wiring to the substrate from 25 to 47 fF
       down to 3 to 4 fF, but the bottom plates keep 24 to 57 fF.
     - ``thd`` prints ``spur_dbc`` at every corner. In the CI run it reads -26.0 dBc at tt and -29.3 dBc at ff_hot, and -22.8 dBc at ss_cold in a run whose swing check failed.
     - no
   * - D5
     - The rating headroom of -0.175 V at ls_op's drive-side switch at
       ff_hot was not explained.
     - serious
     - The slow drive-side inverters had the switching signal on their long
       devices, whose channel charge moved gate_s3 about 50 mV past both
       rails at ff_hot (1.954 V across xd3p). Their long devices now keep
       their gates on the rails. The old circuit was not rerun to confirm
       that this was the pair.
     - The stress scan now prints the worst headroom and forward bias of the
       analog blocks and of the kit cells apart, each with its device,
       terminal pair and time. In the CI run the worst analog headroom is -0.163 V at ff_hot at xls_inn's d3_top, the node between the slow inverter's long and short PMOS, which rises 0.21 V past vaux at an edge. The logic's kit cells give -0.154 V.
     - no
   * - D6
     - CI did not fit its budget, and a landing depended on a fast, quiet
       machine.
     - serious
     - iq2 runs 8 periods (was 20), offset 8 (was 10), gain 56 (was 68),
       the step run 66.5 (was 75.5), and the settle-and-hold run of ac 27 (was
       35). The step, THD, AC and noise runs start each flying capacitor
       across its storage. Each bench's time-out is three times its run.
       Each cut moved its figures by at most 2.3% at tt, apart from the gain
       error of the 0 dB code (0.0282 to 0.0343 dB). The simulator settings
       that would cut more, twice the truncation tolerance among them, left
       the RTL's taps or moved THD (failure notes).
     - The clean-clone CI time in the README, with a table of each bench's
       runs, periods and CPU time. The CI run took 102 minutes on 8 cores and 648.5 CPU-minutes, and the run of commit 1241d8f 89 minutes and 589.3 CPU-minutes, against our 30 minutes and 120 CPU-minutes. The offset run is now 7 periods. The run of commit 17f13a7, with trial runs beside it for its first hour, had not finished after 167 minutes. The run of commit 6a59e75, with the logic's digital view (E1 to E4 below), took 75.6 minutes and 520.2 CPU-minutes, and that of commit d871a90 74.9 minutes and 508.4 CPU-minutes. With ``vga_ctrl`` as transistors in every transient, the periods that the rows themselves read take 300 to 350 CPU-minutes, so the budget is out of reach under the plan (failure notes).
     - no

Review of the logic's digital view
----------------------------------

CI could not land with ``vga_ctrl`` as transistors in every transient (D6), so
the plan changed. The logic's kit cells stay as transistors in the runs that
read the logic itself or its supply: the power-up bench's step run (every
code stepped, the bits skewed across a phi1 edge, then the clip), a new ramp
run of the power-up bench (the rails' ramp, the reset's release and the first
five refresh periods, which the stress scan reads), and the THD run at tt,
which gives the power row. Every other run holds the same mapped cells as
XSPICE digital gates, generated from the same Yosys netlist, with a kit
inverter on vaux as each output stage. A reviewer who had only the
specification, the plan, the change with its measurements, the generated view
and the RTL worked cases through it and ran small decks of the digital view
with a simple stand-in for the kit inverter. The entries are below with what
we changed and the run that covers each.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 30 12

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run that covers it
     - Held
   * - E1
     - The change misses the budget of 120 CPU-minutes. At about 9 CPU-seconds
       a refresh period in the digital view, 120 CPU-minutes buy about 785
       periods against the 1,100 that the rows read, and even outputs held by
       sources would buy only 1,350. On 2 cores, 300 CPU-minutes need 150
       minutes.
     - serious
     - None in the view. The row ``ci_time`` stays open with its figure. The
       next cuts are the periods that no row reads and the three start-up
       runs, whose length the start-up time sets (D3).
     - The clean-clone CI run in the README, with its wall and CPU time.
     - no
   * - E2
     - The change did not say where the transistor step run starts. From
       empty capacitors it would repeat the start-up at about 19 CPU-seconds
       a period.
     - moderate
     - The step run starts, as before, from the replica-held start with the
       rails up, 66.5 periods.
     - ``power_up`` at every corner.
     - yes
   * - E3
     - The digital view cannot be preset. With rst_n high at t = 0 every
       flip-flop starts at 0, so all four taps are open until the first phi1
       edges set the code.
     - moderate
     - Every bench holds rst_n low at t = 0 (released at 1 us, or at 30 us in
       the power-up runs), so the flip-flops' reset sets the 0 dB tap and ref
       in the operating point, and each bench's settle counts the code's
       latency. No bench presets the logic.
     - The test ``test_digital_view_follows_the_rtl`` holds the digital view's
       taps and ref to the RTL's sequence from reset through two code steps,
       one with the bits skewed. ``gain`` holds its taps to the RTL over its
       whole run.
     - yes
   * - E4
     - During the vaux ramp the digital view drove its output inverters'
       inputs to the corner's vaux while their own rail was still low, which
       puts 1.9 V across a gate at ff_hot, 0.05 V from the rating, a stress
       the circuit cannot make.
     - minor
     - Each output inverter's input now swings to the vaux node (the
       bridge's output scaled by V(vaux)).
     - ``power_up`` prints the device, terminal pair and time of the kit
       cells' least headroom at every corner. In the CI runs of commits
       6a59e75 and d871a90 it lay in a flip-flop or a nand2 of the step run at
       all three corners, never in an output inverter.
     - yes

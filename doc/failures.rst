Design failures
===============

Each note gives what failed, its cause and the fix. They are kept in the order
they were met.

Flip-flops updating on the falling clock edge
---------------------------------------------

The first transistor run of ``vga_ctrl``, with phi1 from a 1 kOhm source and
20 ns edges, showed the taps at ``1100`` and a make-before-break overlap of
three periods instead of one. The slow edge left the master and slave latches
of the kit's flip-flops open together for long enough that data raced through
on the falling edge. With 1 ns edges the same netlist behaved. We put one
``sky130_fd_sc_hd__clkbuf_1`` on phi1 inside the block, instantiated under
``SYNTHESIS`` only, so every flip-flop sees a sharp edge.

Floating phase-lead capacitor
-----------------------------

An unselected phase-lead capacitor first hung on ``out`` with its other plate
floating. The plate drifted, and when its code was taken it dumped its charge
into the virtual ground, a kick of -65 mV in an open-loop test. An unselected
capacitor is now shorted to ``out`` by a switch driven from the inverted tap,
which cut the kick to 5 to 11 mV without loading the ladder.

Isolated-well diodes without current
------------------------------------

The first runs of a level shift with the kit's ``pw2dn`` and ``ps2dn``
diodes, whose area was given in um2, showed no anode current in ngspice 45.
The refresh stalled and the whole-circuit transient aborted. The diodes now
take their area and perimeter in m2 and m, which gives the right DC current
but drops their junction charge, so a 39 fF capacitor from each p-well to vaux
stands in for the p-well to deep n-well capacitance.

Flip-flops changing state in the whole-circuit run
--------------------------------------------------

In the first whole-circuit transients the kit's flip-flops in ``vga_ctrl``
changed state at phi1 edges with their inputs steady. At tt the 0 dB tap
opened for a period now and then. At ff_hot every flip-flop flipped at once
several times in 100 us, which opened the loop and railed the output. The
same netlist alone, with the same clock, kept its state at every corner, so
the fault lies in the simulation. In the whole circuit a single Newton step
across the internal clock edge landed the latches in the other state, with
the clock, reset and data inputs clean. Tighter tolerances
(``reltol=1e-4`` or ``trtol=1``) made it rarer at twice the run time but did
not end it, and neither did 1 fF on every node (``cshunt``) with the clock
edges written as five steps of 4 ns, each a breakpoint. Gear integration on
top of those kept the state in an 800 us run at ff_hot, but the gain-code
steps of ``power_up`` still showed a tap pattern of one period that the RTL
never makes. The same steps on ``vga_ctrl`` alone reproduced it, with a
flip-flop changing state while its clock, data and reset were steady. The
charge tolerance of the time-step control was the cause. At its default of
10 fC it is larger than the whole charge of a flip-flop's internal node, so
nothing held the step down across the logic's own transitions. With
``chgtol=1e-16`` the logic alone followed the RTL's tap sequence exactly
(Icarus on ``vga_ctrl.sv`` with the same bit edges). The tighter tolerance
roughly halves the speed of a whole-circuit run. The benches use all four
measures, and the preset runs at tt, ss_cold and ff_hot fail if a tap or
``ref`` leaves its reset level.

Clamp charge pushed into the gate nodes
---------------------------------------

Each switch below ground is driven through a coupling capacitor and clamped
to its p-well, which is the gate node it serves. The switch drive and the
clamp drive came from one inverter and its input, so at the end of phi2 the
clamp node rose while the switch gate was still high. The clamp pair then
pushed its coupling charge into the well. The virtual ground and the
inverting input gate jumped 40 mV together at every phase edge, the output
kicked by up to 90 mV, and THD at 18 dB came out at -27.5 dB at tt. The two
drives now come from a pair of cross-coupled NOR gates, so they never
overlap. In a 100 us run at tt from the preset, the ripple on the virtual
ground over one refresh period fell from 125 mV to 18 mV peak to peak.

Held logic in a wrong state
---------------------------

In the first whole run of the configuration, ``ac`` failed at ss_cold and ff_hot because a
held gate sat 272 mV and 490 mV from its read value. The held operating
point had found the flip-flops with every tap open and ``ref`` high, so the
loop was open, although the settling run had left the right code. The check
only asked that each logic output sit near a rail. The AC deck now holds the
logic outputs with sources at their read levels, as the noise deck does, and
the check asks for the code's own tap closed, the others open and ``ref``
low.

Preset read in a kick
---------------------

The first preset of the storage gates was read 0.25 us after the end of phi2,
inside the kick of that edge, so the two input gates differed by 14 mV. The
preset is now read late in phi1, when the loop has settled.

Tian probe read with the wrong current sign
-------------------------------------------

The first ``ac`` run gave a loop gain of 0.5 at 180 degrees at every
frequency. The reduction took the probe current as flowing into the load
side, while ngspice reports a voltage source's current as flowing from its
plus node through the source. The test circuit in ``tests/test_measure.py``
had been written with the same wrong convention, so it passed. The test now
solves its probe circuit with ngspice's convention and pushes its current
into the load side as the bench does. The reduction uses the reported current
as it is. The typical run then gave 55.7 degrees at the 0 dB code, before the
lead capacitors were resized (see below).

Noise transfer wrong with the kit's standard cells
--------------------------------------------------

The first ``noise`` run gave 475 uVrms. Its transfer from the source to the
output was 0.0012 where an AC run of the same held circuit gave 7.9. The
output noise was a few nV/rtHz and held no trace of the ladder or the input
pair. We cut the netlist down step by step. With the storage capacitors
ideal the fault stayed, and with ``vga_ctrl`` replaced by DC sources on its
outputs it went, so ngspice's noise analysis goes wrong when the kit's
standard cells are in the netlist. In the held state the logic does not move,
so the noise deck now holds its outputs with sources at the levels read from
the settling run. The run of ``.ci/run`` on a clean clone of commit 1602065
gives 49.3 uVrms at tt, from the schematic.

Virtual-ground capacitance three times the plan
-----------------------------------------------

The lead capacitors were sized for 0.12 pF at the virtual ground. The ``ac``
bench read 0.46 pF at the 0 dB code, of which 0.12 pF is that code's own lead
capacitor, so vg itself carries about 0.34 pF in the schematic. The lead
capacitors are now sized for 0.34 pF, and the phase margin at the 0 dB code
rose from 55.7 to 70.8 degrees at tt in the run of ``.ci/run`` on a clean
clone of commit 5c04a1f, from the schematic.

Input-pair well below ground while vdd is off
---------------------------------------------

With vaux and the clock running before vdd, as the power-up order requires,
the refresh stores its shifts while the op-amp has no supply. The gate nodes
go below ground, the input pair conducts, and the tail node, which is also
the pair's n-well, is pulled to -0.26 V. The well to substrate junction is
then forward-biased by up to 0.26 V for the 160 us before vdd rises, and the
drain of M2 by 0.40 V against it. Bringing vdd up first instead forward-biases
the input switches' p-wells, as the second review found. This is not fixed
yet, and the junction row stands in the pending list.

Code steps closer than the code latency
---------------------------------------

``power_up`` first stepped the gain code every five refresh periods. A code
reaches the taps five periods after its bits move (two synchroniser stages,
two equal samples and the make-before-break period), so the old tap was
still closed when the measurement window of the next step began, and the
code-skew row read 4.5 to 8.9 us where the logic had done exactly what the
RTL does. The steps are now eight periods apart.

Offset run too short to settle
------------------------------

To save CI time the offset run was cut from 30 to 20 refresh periods, with
the average taken over the last five. The 3-sigma offset of the 30 samples
rose from 7.3 mV to 10.9 mV, so the shorter run is not fully settled from
the preset. Both are inside the specification's 15 mV. The row now reports
the shorter run's figure, which errs high.

Those runs started from a table of storage voltages. Each run now starts from
its own replica pairs, and in a 160 us copy of the deck at tt on the
extracted core the average over periods 9 to 12 (0.256 mV) differs from that
over periods 17 to 20 (0.282 mV) by 0.025 mV. The offset run is now 96 us,
averaged over its last four periods.

power_up failing in CI
----------------------

The project's CI run of commit 5af340a ended ``SIGNOFF FAIL`` with the spec group
failing. The part of its output that we have does not name the row, but
``power_up`` is missing from the command benches whose figures were taken,
so that bench failed there. It ran one transient of 1552 us at each corner,
which took 17 minutes on the development machine, saved every node and wrote
a raw file of 2.3 GB a corner, which it then read whole into memory. We do
not know which of the time allowed for a run, the memory or the disk it
crossed on the CI machine. The bench now runs two shorter transients side by
side, the start-up from empty capacitors (1008 us) and the code steps and
overload from the preset (648 us). It maps its raw files instead of reading
them and deletes them once read. Every bench now uses the KLU solver, which
took 30% less time than the default one on the same deck. In a run of
``.ci/run`` on a clean clone of commit 1602065 the bench took 19 minutes a
corner and printed every figure.

Flip-flop state change in the first step of an edge
---------------------------------------------------

The first run of the code steps from the preset showed the taps at ``0101``
for one period, where the RTL gives ``0110``. The flip-flop of code bit 0
changed state in a step of 1.4 ns at the start of a phi1 edge, with its clock
still low, right after a step of 91 ns. Following a long step, the error
estimate of the time-step control saw too little of the change to reject it.
The default solver gave the same fault, so KLU was not its cause. With the
step before each edge held short, by a maximum step of 20 ns or by
breakpoints 40 ns and 8 ns before each edge, the code followed the RTL. The
clock sources now carry those two breakpoints, which add about 8% to the
time points of a run.

Preset start forward-biasing a clamp
------------------------------------

The code-step run starts from the preset storage voltages. At its first phi1
edge the clamp of ``ls_inp`` was forward-biased by 826 mV for a moment, since
the operating point at the preset does not leave the clamp nodes where the
refresh keeps them. From the second edge on it stayed within 25 mV. The preset
is not a state the circuit passes through, so that run is scanned from its
eighth period on. The start-up run, from empty capacitors, is scanned whole.

Isolated-well diodes against LVS
--------------------------------

The first LVS of the drawn level shift, on a configuration of that cell alone,
matched every transistor and capacitor but found the ``pw2dn`` and ``ps2dn``
diodes of the schematic missing from the layout. Magic's rules for the kit
extract no diode between a p-well or the substrate and deep n-well (they give
``ps2dn`` only on the photodiode layer), so no drawing can match them. The two
diodes left the schematic. Neither the schematic nor the extracted core now
carries the leakage or the junction capacitance of the isolated wells.

Floating dummy capacitors
-------------------------

The first held AC run on the extracted core (``signoff sim
signoff/vga_core.toml ac --corner tt``, layout of commit 46bc6a1) stopped on
ngspice's singular-matrix warning at the node of the input arrays' dummy
capacitors, whose plates were shorted together but tied to nothing else. The
dummies now sit on vss. With the closed dummy ring of commit 2d5f00e the same
run gave a phase margin of 65.1 degrees at its worst code.


Kit cells simulated without junctions or wiring
-----------------------------------------------

The kit's SPICE library of standard cells has no junction areas and no wiring,
so the stack nodes inside ``vga_ctrl``'s cells floated on nothing but their
gates' coupling. The stress scan found its worst pairs there, and the same
nodes were a likely cause of the flip-flop upsets above. Listing ``vga_ctrl``
as a cell made the sign-off tool take its kit cells from that library, even
with the kit cells themselves set to be extracted. The kit cells are now the
leaves, each simulated from the kit's own layout extracted with junction
areas and wiring capacitance, and ``vga_ctrl`` is a level that the benches
include above them, as they include ``vga``. All 620 transistors of the logic
carry ``ad as pd ps`` and the cells add 511 wiring capacitors.

With the old simulator options the extracted cells cost 60% more CPU time.
We then retried the default options one at a time, judged on ``gain`` with
its taps held to the RTL's sequence (a check the bench now makes) and its
figures within 0.01 dB, and on the code steps of ``power_up``:

.. list-table::
   :header-rows: 1

   * - Options
     - Cells
     - gain at tt
     - gain at ff_hot
     - thd at ff_hot
   * - Gear, 1 fF on every node, charge tolerance 0.1 fC
     - kit library
     - 310 s
     -
     - 228 s
   * - Gear, 1 fF on every node, charge tolerance 0.1 fC
     - extracted
     - 499 s
     -
     - 276 s
   * - Gear, 1 fF on every node
     - extracted
     - 229 s
     - 175 s
     - 148 s
   * - 1 fF on every node (trapezoidal)
     - extracted
     - taps wrong
     - taps wrong
     -
   * - Gear
     - extracted
     - 160 s
     - 171 s
     - 142 s

The times are CPU seconds (user and system) of ``signoff sim signoff/vga.toml
gain --corner tt`` and its like, run two at a time on the shared machine.
With trapezoidal integration the flip-flops took data at the falling edge of
phi1, so each new code reached the taps half a period early, for 14.6 us of
wrong taps at tt and 56.6 us at ff_hot. With Gear alone ``gain`` held at tt,
ff_hot and ss_cold, but the code steps of ``power_up`` at ff_hot showed the
taps at ``0101`` for a period where the RTL gives ``0110``. At that edge the
code flip-flops and the tap flip-flops change together, and the tap
flip-flops took the code's new value. A copy of that code-step deck, cut to
300 us, repeated the fault with Gear alone and followed the RTL with 1 fF on
every node. The benches now use Gear and the femtofarad, without the tight
charge tolerance, and keep the stepped clock edges.

With these options the gains at tt moved by at most 0.0017 dB, THD at ff_hot
by 0.02 dB, and ``gain`` held at ss_cold too. ``power_up`` took 629 CPU
seconds at tt and 537 s at ff_hot (``signoff sim signoff/vga.toml power_up``,
both of its runs together), where the kit library with the old options took
945 s at tt, and its code steps followed the RTL at both corners. Its stress
scan still finds the worst pairs inside the kit cells, now with their
junctions. At tt the stack node between the A1 and A2 transistors of an
``a32o_2`` (``x12``) is pulled 456 mV below ground, and a pass transistor in
the ``dfstp_2`` of tap0 (``x27``) sees 2.17 V between drain and source, 0.22 V
over its rating. With the kit library and the old options the same run gave
492 mV and 0.29 V over the rating, in the same ``a32o_2`` cells. The coupling
of those nodes past the rails is therefore not an effect of the missing
junctions, and the rating and junction rows stay unmet.

Isolated wells left floating by a well selector
-----------------------------------------------

A first attempt at the power-up junctions tied each isolated p-well to the
lower of lo and g through a cross-coupled pair of NMOS devices. Neither device
conducts while the two nodes lie within a threshold of each other, which is
the case while vdd is off and both sit near ground. The p-well to deep n-well
capacitance then lifted every well to 0.40 V during the vaux ramp, and the
wells stayed there until vdd rose. A ``power_up`` run at tt of that circuit
read 404.7 mV of forward bias in the analog blocks. We dropped the selector.
The upright shifts keep their wells on their gates, whose storage capacitors
hold them still during the ramp, and a preset holds each of those gates on
its replica's lo until vdd is up, so the well never rises above lo while the
drive node comes up.

NMOS shifts pushing a plate below ground at power-up
----------------------------------------------------

With the NMOS shifts upright, the gate-side plate of the flying capacitor
met the gate first and fell from the replica's hi to the still empty gate,
which pushed the floating drive-side plate 0.25 V below ground. Holding those
gates on the replica's hi instead lifted the mirror drain through the empty
storage capacitor while vdd was off, 0.32 V above the input pair's well, in a
330 us start-up run at tt outside CI. The NMOS shifts now enter turned round,
with the gate on the d side, so their well-side switches meet only the drive
node and the replica's lo. Their wells sit on vss and they need no preset.

Refresh enabled within a phase
------------------------------

The first vdd detector released the refresh whenever its delay ran out, which
at tt fell within phi2. The clamped drivers then met their first edge with
their coupling capacitors at the charge of the idle state, and a stack node
of ls_on's clamp drive rose 0.25 V above vaux. The least rating headroom of the
analog blocks fell to -0.096 V in a ``power_up`` run at tt. The enable now
passes a latch that is open only while both phases are low, and the same run
reads +0.030 V.

Gates rising above lo after the preset lets go
----------------------------------------------

In the ``power_up`` run at tt of commit 5cae69b, the largest forward bias in
the analog blocks is 256 mV, from the gate of ``ls_inn`` to the replica's lo
in the start-up run. When the preset lets go, the virtual ground is still
rising with the output, and it carries the gate above lo before the refresh
has pulled the gate down. This is not fixed yet.

Refresh spur not cut by equal kick impedances
---------------------------------------------

The refresh spur at 18 dB is -37.4 dBc at tt with 20 pF input storage
(``thd``, schematic). With each shift refreshing alone (``make spur-split``),
the two input shifts give -27.9 and -28.5 dBc each and cancel to -39.9 dBc
together on the 10 pF circuit, against -47 dBc or less for each of the other
four. We raised the Thevenin resistance of vcm_ref from 50 to 89 kOhm, so that a
charge kick on the non-inverting input's drive node reaches the output as the
same kick through Rf does on the inverting one. The spur moved to -37.1 dBc, so
the residue is not the drive-side plate charge, and the change, which costs
noise, was dropped.

Flip-flop upsets again without the charge tolerance
---------------------------------------------------

With the core's estimated wire loads gone (the core is drawn) and the runs
started from their own replica pairs, the gain bench at tt found the taps two
clock periods ahead of the RTL's sequence for 46 us
(``signoff sim signoff/vga.toml gain --corner tt`` on the merged tree, Gear
and the femtofarad on every node, no charge tolerance). The same deck with
the old table of storage voltages in place of the run's own start failed the
same way, so the start is not the cause. With ``chgtol=1e-16`` restored the
taps follow the RTL and the gains are those of the earlier runs (0.1384 dB
at the 18 dB code). The charge tolerance is back, and every whole-circuit
run pays the CPU time that its removal had saved.

Extracted core stalls from the run's start
------------------------------------------

With the drawn core extracted in ``signoff/vga.toml``, the gain and THD decks
stopped at the first phi1 edge with ngspice's "timestep too small"
(``signoff sim signoff/vga.toml gain --corner tt``). Copies of the same deck,
each cut to a few microseconds, told the cause apart. With the old table of
gate voltages as ``.ic`` lines the run went through, and so it did with the
run-start's voltage sources alone. With a time-ramped current source holding
each gate, a fixed 1e15 Ohm resistor from each gate to its start node, or a
switch, the transient failed or crawled at a few microseconds per CPU minute.
On the schematic core the same start runs at its usual speed. We did not find
why the extracted netlist reacts so to an element on its gates. The
amplifier's benches therefore still simulate the core from its schematic, and
the core's own configuration reads the held state from a settle of the
schematic core and runs only the held AC on the extracted core, which gave
60.0 degrees of phase margin at tt (``signoff sim signoff/vga_core.toml ac
--corner tt``).

THD swing short at the fast, hot corner
---------------------------------------

The THD bench drove the source at 0.3 x vdd x 101/800, which gives 0.6 x vdd
peak to peak at the output only if the closed-loop gain is exactly 800k/101k.
At ff_hot the gain at 10 kHz is about 1% short, so the swing came out 1.21%
under 0.6 x vdd in the CI run of commit 34212ad, and the swing check refused
the figure. The deck now stops after its first tone period, reads the gain
from the fundamentals of the source and the output over 50 to 150 us, and
sets the tone for 0.6 x vdd at the zero crossing at 150 us, so the source
takes no step. The THD window starts at 160 us as before. At ff_hot the run
then reads a swing of 0.3292 V for 0.3300 V and -50.58 dB
(``signoff sim signoff/vga.toml thd --corner ff_hot``). A stand-in of known
gain in the tests holds the level to 0.2% at gains of 7.5 to 8.3.

Charge tolerance tighter than the flip-flops need
-------------------------------------------------

The charge tolerance of 0.1 fC that brought the taps back in line with the
RTL made every whole-circuit run pay for steps that the flip-flops do not
need. With 1 fC the gain bench's taps followed the RTL at tt, ss_cold and
ff_hot, its gains matched those of the CI run of commit 34212ad to 0.0002 dB,
and it took 360, 307 and 293 CPU seconds, against about 500 s at tt before
(``signoff sim signoff/vga.toml gain --corner tt`` and its like, two or three
runs side by side on the shared machine). The code steps of ``power_up`` at
ff_hot gave the CI run's figures again (852 us, 3.965 mV, no tap glitch). On
64 us cuts of the gain deck run side by side, 0.1 fC took 58.6 CPU seconds,
1 fC 48.6 s and none 41.2 s. We also tried a logic in which every
flip-flop takes its data from latches open only in phi2, so that no data path
runs between flip-flops at one edge. It held the taps with no charge
tolerance at all, but its nine latches switch at every phi2 edge, and the cut
took 53.6 s, so we kept the single-phase logic.

KLU on the extracted core
-------------------------

The stall in the note above came from the solver. Copies of the gain deck of
``signoff sim signoff/vga.toml gain`` with the core extracted, cut to 6 us,
stopped at a phi1 edge with KLU at tt, ss_cold and ff_hot. Before the stall at
tt, KLU put rst_n 24 mV above the vaux source that drives it through 1 kOhm,
where Sparse keeps it at 1.8000 V, so the solutions themselves were wrong. The
same copies ran through with Sparse at all three corners, and with KLU once
the start's elements were left out. Which elements tripped KLU was erratic.
Each hold resistor alone ran at ss_cold, and all six together failed there
even when left at 1 kOhm. At tt the six failed when released to 1 GOhm or
1e15 Ohm and ran when released to 1 TOhm. At ss_cold a gmin of 1e-10 S,
1e15 Ohm from every node to ground, and leaving out the reset after the
operating point changed nothing. The extracted core keeps the
schematic's gate nets on the transistors' gates, and none of its nets is
touched by capacitors alone, so neither names nor floating nets were the cause.
The start now selects Sparse. On a 100 us copy at tt it took 121 CPU seconds,
against 131 s for KLU without the start's elements.

A start from a geometric series
-------------------------------

We tried to start each run nearer its settled state. A first run of five
periods read each stored voltage three times a period apart, took the end of
the geometric series through them, and held the gates there for a second
operating point. On a 160 us copy of the offset deck at tt it made the
settle worse. The stored voltages of the input shifts jump by 26 mV in the
first refresh and are then within 0.1 mV of their end, while those of the
tail and output shifts still drift by 0.16 mV a period after 150 us, in a
nearly straight line. That drift follows the slow settling of their replicas'
hold capacitors, which no series of three early reads can see, so the three
reads overshot. The runs keep the start from the replica pairs.

Logic stack nodes pumped below ground
-------------------------------------

With the kit cells extracted, the stress scan of ``power_up`` still found its
worst pairs in ``vga_ctrl``'s ``a32o_2`` cells: 423 mV of forward bias and
0.223 V over the rating at tt in the CI run of commit 87df166. A cut of the
step run to 300 us, with the logic and its loads alone (``gain_switch`` on the
taps, the refresh NAND on ref), gave the same figures within 1 mV. The same
cut with a 1 ns step limit and ``reltol=1e-4`` gave 423.08 mV, and one
``a32o_2`` driven through ``inv_2`` cells gave the same dip with a 1 ps step
limit. The dip is therefore the circuit's and not the integrator's.

Synthesis had put the accept term on A3, the device next to ground, and that
term is low in every period but the one in which a code is taken. At the code
step from 1 to 2 the rising g1 turned A1 off, which left the two stack nodes
floating at -0.10 V. One period later the falling g0 turned A2 off, and its
channel charge went into the same floating nodes, which fell to -0.42 V and
stayed there until the next code was taken. The edges that pump the nodes come
from the synchroniser flip-flops, not from phi1. The cut with plain 20 ns
clock ramps in place of the stepped ones tells nothing more, because the
flip-flops again took data at the falling edge there (88 us of taps off the
RTL's sequence).

Synthesis now maps only cells with at most two devices in series and one input
pair, plus the two flip-flop kinds. The logic has 40 cells and 628
transistors, against 31 cells and 620 transistors before, and its taps follow
the RTL in ``gain`` at tt (``signoff sim signoff/vga.toml gain --corner tt``,
0.1384 dB at the 18 dB code as before), and at ff_hot and ss_cold. In
``signoff sim signoff/vga.toml power_up --corner tt`` the least rating
headroom rose from -0.223 V to -0.049 V, at a PMOS stack node of an
``o21ai_0``, and the largest forward bias fell from 423 mV to 257 mV, which is
now the analog devices' own figure. The cut of the step run puts the logic's
own worst at 199 mV. At ff_hot (the same command with ``--corner ff_hot``) the
headroom rose from -0.269 V to -0.158 V and the forward bias fell from 432 mV
to 276 mV, again the analog devices' figure. At ss_cold the run gave -0.062 V
and 312 mV, both in a ``nand2_2`` whose two inputs fall at the same clock edge
in the code step from 1 to 2. The cut of the step run at ss_cold gave 381 mV
for the old mapping and 317 mV for the new one.

The rows stay unmet, because every stacked node of the kit cells takes an
edge's charge. Each ``dfrtp_2`` whose D is high lifts the node between its
master's feedback PMOS devices (``a_651_413``) 165 mV above vaux at the
falling clock edge, which puts 1.965 V across the clocked device beside it at
tt, and 177 mV and 2.077 V at ff_hot (the cut above). A test deck of one
extracted flip-flop of each kit kind (``dfrtp`` in three drives, ``dfrbp_2``,
``dfstp_2``, ``dfxtp_2``, ``dfxbp_2``, ``dfbbp_1``), kept outside the project
and clocked through a ``clkbuf_1`` with D toggling, gave 205 to 256 mV of
forward bias. No mapping to the kit's flip-flops can meet the junction row's
25 mV, nor the rating row at ff_hot.

Refresh glitch four times larger on the extracted core
------------------------------------------------------

With the core extracted, ``thd`` at tt read -54.6 dB and a spur of -24.2 dBc,
against -57.7 dB and -43.5 dBc on the schematic core (``signoff sim
signoff/vga.toml thd --corner tt --samples 0``), and at ss_cold -52.5 dB and
-24.4 dBc. The products spread over the harmonics of 125 kHz up to 1.4 MHz,
largest at 250 and 625 kHz. The extracted netlist couples d_out, the Miller
node, to ``ls_on``'s flying capacitor (6.7 fF) and to ``rn_on_hi`` (5.9 fF),
which we first took for the cause, but the runs below do not bear it out.
On 56 us copies of the deck without a tone, folded over the refresh period,
the output steps by -53 mV after each phi2 rise and +38 mV after each fall,
and by about -6 and +4 mV with the extracted capacitors left out. We then
left groups of the extracted capacitors out. With
no extracted capacitor the glitch is 13.7 mV peak to peak, with all of them
96 mV, with only those on nets outside the level shifts 15.7 mV, and with only
those on the shifts' inner nets 106 mV. Of the shifts, the two input shifts
(85 mV) and the output PMOS shift (50 mV) carry it. Each input shift's flying
capacitor has about 150 fF on each plate, and each clamped switch gate about
55 fF against its 72 fF coupling capacitor, so the thick-oxide switches swing
1.23 V where the schematic gives 1.8 V. Coupling capacitors of 288 fF
restored a 1.65 V swing but made the glitch 121 mV, so the weak switches are
not its main cause, and that change was not kept. The plate charges of the
flying capacitors, which the kit's capacitor model leaves out of the
schematic, are the likely cause. The cure is open.

THD at ff_hot from the first stage's low gain
---------------------------------------------

At ff_hot the output sat 14 mV above mid-supply, its crest 90 mV from the
rail, and THD read -50.95 dB from the waveform of ``signoff sim
signoff/vga.toml thd --corner ff_hot`` (swing 1.21% low). Copies of that deck
outside the repository, with the source raised 1.22% to give 0.6 x vdd and
the op-amp's nodes saved, showed the cause. The mirror drain ``d_load`` sat
at 0.187 V while the output stage needed ``d_out`` at 0.246 V, and the first
stage, whose gain is only about 30 at 70 C, turned the gap into 1.6 mV of
offset. The third harmonic at the virtual ground stayed at 45 to 47 uV
whether the Miller capacitor was cut by 27% (-51.09 dB) or the output devices
widened by half (-50.58 dB), so the loop gain at 10 kHz is not what sets it.
It is the third harmonic that the output stage needs on ``d_out`` near its
crests (1.3 mV), divided by the first stage's gain. Halving the width of M3
and M4 put ``d_load`` at 0.222 V, centred the output (mean 0.281 V) and gave
-51.93 dB, but their flicker then took the noise estimate to 52.75 uVrms
(``signoff sim signoff/vga.toml noise --corner tt``). At 12.5 um by 2 um they
keep their 25 um2, the estimate is 40.75 uVrms in the same bench, and
``d_load`` still sits near ``d_out``. A 15 pF storage on the output PMOS shift, which follows ``d_out``
more closely, added about 0.35 dB. A longer input pair helped (-53.1 dB at
L of 1.5 um, -53.5 dB at 2 um) only because it raised the tail node by 15 to
22 mV, which the tail device at ss_cold cannot spare, and with the replica
lengthened to match it gave nothing. Lowering ``d_out`` by 22 mV through the
output replicas' widths gave 0.1 dB. The bench now reads -52.36 dB at ff_hot
from its waveform, with the swing still 1.15% low, short of our -54 dB
target.

Stored voltage moved by a clip
------------------------------

The ls_op stored voltage, read as ``d_out`` less ``g_op``, moved 4.08 mV
across the overload of ``power_up`` at ff_hot. In a copy of the overload run
with the shift's nodes saved, ``g_op`` followed a 168 mV step of ``d_out``
by only 146 mV. The gate carries about 0.6 pF to the rails (M7 and the
clamps' coupling capacitors), which divides the drive node's swing across the
4.5 pF storage. The refresh restores the stored charge at the instants of
phi2, so while a clip holds ``d_out`` away from its mean the restored charge
moves, and the stored voltage drifted on for several periods after the
overload. The storage of that shift is now 15 pF, with a 3.75 pF flying
capacitor. ``signoff sim signoff/vga.toml power_up --corner ss_cold`` then
read 0.45 mV for ls_op and 0.67 mV for the largest move of any shift (ls_tail).

Start-up limited by the input replica
-------------------------------------

A copy of the start-up run at ss_cold with the stored voltages saved showed
the input pair's replica hold at 0.53 V of its 0.86 V when the refresh
began, and still rising at 1000 us. Its feed of about 0.2 uA has to fill the
24 pF hold and the two 20 pF input storages. With every string of the PMOS
replica at 0.4 uA instead of 0.1 uA and the feeds widened to match, the
start-up at ss_cold fell from 1004 us to 908 us, but the string then takes
most of each feed, so the low resistors at ff_hot left the replicas a smaller
current and smaller shifts. THD at ff_hot fell to -49.02 dB with the swing
1.66% low, and the change was dropped. A larger input flying capacitor
(5 pF) gained only 24 us on top of it, since the replica and not the
refresh ratio limits the fill. Without them the start-up at ss_cold is
1004 us (``signoff sim signoff/vga.toml power_up --corner ss_cold``), so a
faster first fill that leaves the replica currents alone is still needed.

Device bypass in the whole-circuit runs
---------------------------------------

To cut CI time we tried ngspice's device bypass (``bypass=1``), which keeps a
transistor's last currents while its terminal voltages move less than the
tolerances. On a 96 us copy of the offset deck at tt it took a fifth less CPU
time and moved the offset by 0.03 mV, but a 64 us cut of the gain deck left
the output near 7 mV, against 0.256 V without it, and a 240 us copy of the
iq2 deck with bypass and a 1 us step limit read 0.0001 uA, against 7.704 uA
with the step limit alone. The benches keep bypass off, as ngspice does by
default.

CI time spent at the clock edges
--------------------------------

The clean-clone CI run of commit 6ee0185 took 407 CPU-minutes against a budget
of 200. In a 32 us copy of the offset deck at tt, 500 of the about 560 time
points of each refresh period fell within 1 us of its four clock edges, with a
median step of 0.37 ns, and loading the devices took two thirds of the CPU
time. The points gather where the flip-flops and the refresh switches change
state, not at the breakpoints. Writing each edge as one 20 ns ramp in place of
five breakpointed steps saved 7% of the points, and a step limit of 1 us in
place of 100 ns saved 3% of the iterations in the decks without a tone. The
time of a run therefore follows the number of refresh periods that it
simulates. In the THD deck at tt a step limit of 100 ns in place of 50 ns
saved 6% of the iterations but moved THD from -56.14 to -55.98 dB. That is
7% of the 2.3 dB margin of the THD row, and the rows with offset and
mismatch stand within 0.5 dB of their limit, so that deck keeps 50 ns.

The iq2 deck now runs 160 us and the offset deck 80 us. In copies built from
the deck that ``signoff sim signoff/vga.toml iq2 --corner tt`` writes (at the
other corners with their models, supply and temperature), twice the settle
moved iq2 by 0.27% at tt, 0.44% at tt and 0.45 V, 0.78% at ss_cold and 0.38%
at ff_hot, and the offset by 1.4% at tt. The settle before the held AC and
noise runs is now 10 refresh periods. ``signoff sim signoff/vga.toml ac
--corner tt`` read a phase margin of 60.30 deg against 60.40 deg with 20
periods, the same at ss_cold 57.24 against 57.37 deg and 270.1 against 270.7
kHz, and the same command for noise at tt 40.85 against 40.86 uVrms. Together
these take about a third of the iterations from iq2, a fifth from offset and a
fifth to two fifths from ac and noise, so CI stays well over its budget, since
most of its time is in gain, THD and power_up, whose runs are set by their
windows and limits.

Start-up stalled by the level shifts' switches
----------------------------------------------

A copy of the start-up run of ``power_up`` at ss_cold on the extracted core of
commit 756c03e, with the stored voltages saved, showed that the stored
voltages do not settle slowly but stall. At 1000 us ls_inp held 0.562 V,
ls_inn 0.460 V and ls_tail 0.375 V, against 0.843 V and 0.855 V on their
replica pairs, and the output still sat at 0.7 mV. The replica holds had
filled, so the replica was not what held the start-up back on the extracted
core.

The cause is the drive of the thick-oxide switches on the gate side (xs2 and
xs4 of the level shift). In the same run at 290 us the clamped gate of
ls_inp's xs2, which joins the flying capacitor's top plate to lo, swung from
-0.33 to 0.92 V with g_inp at -0.18 V. The extracted gate nets carry 49 to 54
fF against their 72 fF coupling capacitors. The pair's lo sits (hi - d) above
the well, 0.66 V for the input shifts, so the overdrive of xs2 falls as the
storage fills and the fill stops. A reduced deck (both replicas, the refresh
gate and the six level shifts from their schematics, the drive nodes held by
sources) gave the same picture with 55 fF from each clamped gate to ground. At
1000 us the input shifts held 0.51 of 0.85 V at ss_cold, 0.62 of 0.82 V at tt
and 0.72 of 0.75 V at ff_hot. Without the 55 fF the same deck brought the
input shifts to 0.848 V by 1000 us, still rising, and even with ideal sources
for the input pair the input shifts took 812 us at ss_cold. Between 600 and
700 us of that fill each refresh closed 6.4% of the remaining error, against
the 11% that the ratio of the flying to the storage capacitor gives, so the
switch is marginal at ss_cold even on the schematic. Coupling capacitors of
288 fF took the input shifts to 0.805 of 0.85 V at 1000 us, and with both
gate-side switches also 4 um wide to 0.829 of 0.857 V, still moving.
Thin-oxide gate-side switches in the same wells did worse (0.64 V). The cure
lies in the drawn core, in a gate swing of xs2 that exceeds (hi - d) plus its
threshold at ss_cold, and is open.

We tried two changes of the drawn core in copies only. In a copy of the whole
start-up run at ss_cold with the 24 coupling capacitors of the extracted
netlist at 288 fF (its wiring left as extracted), the amplifier started, with
the output settled at 540 us, but ls_inp reached only 0.808 V and ls_tail
0.815 V by 1000 us, still moving, so the start-up stays at 1004 us. A separate
p-well for xs2, tied by two thick-oxide devices to the lower of its two
terminals and with its clamp referenced to that well, together with the 288 fF
couplings, took the reduced deck to ls_inp at 0.834 V at 1000 us at ss_cold
(1004 us) and to 900 us at tt. Neither reaches our 700 us target on its own.

Start-up boost of the P replica
-------------------------------

The reduced deck also showed that the replica adds its own delay once the
switches pass the charge. Its bias core reaches its current only about 100 us
after vaux rises, and the input pair's feed of about 0.2 uA then meets the 24
pF hold and, through the flying capacitors, 40 pF of storage. Its own source
resistance of about 1.25 MOhm against that storage gives a slow mode of 130 to
160 us. The same slow mode is a likely cause of the drift of the tail and
output shifts after a preset start, which we did not check. We gave each pair
of the P replica a copy at four to eight times its current and a fraction of
its string resistance, fed from a resistor and switched onto hi and lo by a
signal from the refresh gate. Its pair voltages lay 9 to 12 mV under the
pair's at ss_cold, within 3 mV at tt and 2 to 5 mV over it at ff_hot
(operating points of the replica alone). Ended when the refresh starts, with
the holds alone filled, it gained under 20 us in the reduced deck, because the
first refresh periods drain the holds again. Held on for 210 us (ss_cold) to
330 us (ff_hot) into the refresh, it took the latest settle of the reduced
deck at ss_cold from 1004 to 884 us (ls_op from 820 to 676 us, ls_tail from
748 to 724 us), and the latest at ff_hot was 644 us.

On the extracted core the boost could not show, since the switches stall the
fill. ``signoff sim signoff/vga.toml power_up --corner ss_cold`` on commit
89034ca read 1004 us, ls_inp at 0.569 V, and a forward bias of 338.9 mV
between ls_op's flying capacitor top plate and its well in the start-up run,
against 314 mV (in the logic) in the CI run of commit 3a62de9. The likely
cause, which we did not check, is that a full hold meets an empty storage at
the first refresh, so the top plate falls further below the well before the
weak xs4 catches it. At tt the same command read 1004 us, ls_inp at 0.688 V
and 283.4 mV at the same junction, against 299 to 310 mV on the analog devices
at tt and ff_hot in the CI run, with the rating and overload figures
unchanged. ``signoff sim signoff/vga.toml thd --corner ff_hot --samples 0`` on
the same commit read -52.34 dB, the figure of the CI run. With the 288 fF
couplings in the whole start-up copy at ss_cold, the boost brought ls_inp to
908 us while ls_tail still moved at 1000 us. In the reduced deck with the
separate well of xs2 and the 288 fF couplings, the latest settle with the
boost was 884 us at ss_cold and 772 us at tt, against 1004 and 900 us without
it. The boost was taken out again and waits for the switch drive.

Refresh glitch from the flying plates and the clamped switch gates
------------------------------------------------------------------

We folded 56 us copies of the THD deck at tt, without the tone, over the
refresh period and saved the core's nets (copies outside the repository, on
the extracted core of commit 756c03e). The output swung 95 mV peak to peak,
with 7.4 mV at 125 kHz, and stepped by -64 mV after each phi2 rise, +30 mV
after each phi2 fall and -24 mV after each phi1 rise. The earlier figure of
150 fF on each flying plate was mostly the 124.5 fF that Magic finds between
the plates, in parallel with the capacitor and harmless. Each input shift's
plates carry 32 fF (bottom) and 18 fF (top) to the substrate. An ideal switch
that took the drive-side plates of both input shifts and of ls_op to their
drive nodes' levels between 5.1 and 5.4 us, just before phi2, cut the step
after phi2 from -64 to -31 mV and the 125 kHz part to 1.9 mV, and left the
other edges alone. So the plate charge was one cause, but it enters through
the gate side, since s4 closes before s3, and the storage capacitor carries it
on to the virtual ground, which has only about 1 pF to the rails.

The other cause was the four clamped switch gates of each shift (``gate_s2``,
``gate_s4``, ``clamp_s2``, ``clamp_s4``). Their spine columns and tracks ran
side by side and next to ``gate_s3``, with 7 to 14 fF between them. A clamped
gate passes whatever charge reaches it through its clamp into the well, and
the well is the gate node itself in every shift that serves a PMOS gate. At
phi2's fall, for example, ``gate_s4`` dropped 1 V into the clamped ``gate_s2``
and the virtual ground fell 26 mV.

A pre-charge in both gaps first moved the stored voltages, by 25 mV on the
input shifts and 44 mV on ls_op, in the folded copies. The clamped gates swing only about 1.05 V above the well, so s2 is
nearly off in phi1 (its source at ``lo`` sits 0.57 V above its body), and the
top plate reaches ``lo`` only because the bottom plate carries it there. A
plate moved in the gap after phi2 therefore stays moved.

The fix has three parts. Each shift that serves a PMOS gate takes its
drive-side plate to ``near`` in the gap after phi1 only. ``near`` is a
divider of fully-on devices from vdd (0.24 V at tt, 0.74 uA), and a latch set
by en1 and reset by en2 marks the gap, so the gap after phi2 is left alone.
The stored voltages then sit within 2 mV of those without the pre-charge. In
the layout the clamped gates' columns, tracks and staircase levels now each
lie between vss shields, and the gate node's tracks lie between ``lo`` and a
shield. In the same folded copies the output swings 36 mV peak to peak, with
2.6 mV at 125 kHz. The shields alone left 91 mV, and a pre-charge to vdd
instead of ``near`` left 62 mV. A first divider of thirteen 10 um devices
made each shift 300 um wide, which lengthened every wire of the core. It cost
4 degrees of phase margin at ss_cold (53.1 degrees in ``signoff run
signoff/vga_core.toml``) and raised the power to 17.1 uW against 10.9 uW
(``signoff sim signoff/vga.toml thd --corner tt --samples 0``), so it now
has six. The shields still cost the
Miller node about 60 fF more to ground than before, and the phase margin at
ss_cold fell to 54.2 degrees, so the zero resistor went from 10 to 15 kOhm,
which moves the left half-plane zero below 10 MHz at ss_cold. ``signoff run
signoff/vga_core.toml`` then gave ``SIGNOFF PASS`` with 56.6 degrees at
ss_cold, 60.7 at tt and 64.6 at ff_hot. Before that last change the THD
deck read -57.8 dB and -31.0 dBc at tt and -56.9 dB and -32.2 dBc at
ss_cold, with 14.8 uW at tt (``signoff sim signoff/vga.toml thd --corner tt
--samples 0`` and ``--corner ss_cold``). The four dividers take 1.5 uW of
that rise. The rest is drawn from vaux (1.7 uA more in the folded copies of
the wide layout) and we have not traced it yet. With the 15 kOhm resistor
THD with 1.5 mV of offset at ss_cold reads -52.27 dB (plus) and -59.39 dB
(minus), against -49.48 and -53.47 dB before (``signoff sim
signoff/vga.toml thd_offset --corner ss_cold``).

Gate swing of the gate-side switches after the shields
------------------------------------------------------

The start-up fill stalled because xs2 of each level shift, which joins the
flying capacitor's top plate to ``lo`` in phi1, sees its source (hi - d) above
its body. With the vss shields the extracted clamped gates carry more than
before, 62 to 85 fF on ``gate_s2`` and ``gate_s4`` and 56 fF on the clamp
nodes of ls_inp (extraction of ``signoff run signoff/vga_core.toml`` at tt),
against couplings of 72 fF.

A kit-only operating point of a 2 um by 0.5 um thick-oxide switch at ss and
0 degrees, with its source 0.6 V over its body and 10 mV across it, needs its
gate 1.51 V over the body for 10 nA (1 MOhm) and 1.63 V for 100 nA. With the
source on the body it needs 0.76 V. At tt and 27 degrees the figures are 1.41
and 0.65 V. The gate's reach over the well is at most vaux times the ratio of
the coupling to the coupling and the gate net's load, so at ss_cold, with
vaux at 1.7 V, no coupling capacitor gives xs2 much margin.

We raised xca2 and xca4 from 72 to 288 fF (12 um by 12 um) and widened xs2
from 1 to 2 um. The clamp couplings stay at 72 fF, since the clamp's source is
the well. In the step run of ``signoff sim signoff/vga.toml power_up --corner
ss_cold`` (raw file read before the bench removed it) the switch gates then
swing 1.45 to 1.49 V over the well and the clamps 1.16 to 1.21 V, while ``lo``
sits 0.625 to 0.643 V over the well of the PMOS shifts, so xs2 gets 0.83 to
0.85 V between gate and source. That is still about 80 mV short of 1 MOhm for
the 2.5 pF flying capacitor of the input shifts. The same command read ls_inp
at 0.8155 V, ls_inn 0.8158 V, ls_tail 0.8175 V and ls_op 0.760 V at 1000 us,
against 0.562, 0.460 and 0.375 V before, but startup_us stays at 1004. It also
read overload_shift 3.92 mV (ls_op), rating_margin -0.06 V (-0.030 V on the
analog blocks) and a forward bias of 501 mV on the analog blocks, against 339
mV on commit 89034ca with the same command. The bench's line that names that
junction was lost with the run folder, so its place is open.
``signoff sim signoff/vga.toml thd --corner tt --samples 0`` read -56.23 dB,
-30.85 dBc and 15.35 uW. ``signoff run signoff/vga_core.toml`` passed DRC, LVS
and extraction, with 60.6 degrees of phase margin at ss_cold.

At tt ``signoff sim signoff/vga.toml power_up --corner tt`` read startup_us
900, overload_shift 1.34 mV, rating_margin -0.139 V (between ``top2_b`` of
ls_op and preset) and a forward bias of 450 mV between ls_tail's top plate and
its well ``g_tail`` in the start-up run. The likely cause, which we did not
check, is that the stronger xs2 now takes the top
plate all the way to ``lo`` in phi1 while the storage is empty, so in phi2 it
falls below the well by the storage's deficit.

The larger couplings fill the shifts but do not give xs2 its margin. A gate
swing referenced to ``lo`` rather than the well, such as a bootstrapped gate
that holds vaux across gate and source, is the cure we expect, and it is open
together with the new forward bias.

Pre-charge, shields and switch drive not kept
---------------------------------------------

The pre-charge, the shields and the 15 kOhm zero resistor of the two notes
above are commit 0d9a6ae, and the larger couplings and wider xs2 are commit
dd81a07 on top of it. Neither is in the circuit. On the first, merged with
the shorter bench runs (commit 644f58f), ``signoff sim signoff/vga.toml thd
--corner ss_cold`` read -56.94 dB and -32.4 dBc at the nominal sample, but two
of the four fixed-seed mismatch samples held the output at ground from 20 us
on and read -7.1 dB, with the swing 3.4% and 6.1% over its mark. The same
samples read -52.3 and -53.4 dB in the CI run of commit 3a62de9. The start-up
run of ``signoff sim signoff/vga.toml power_up --corner ss_cold`` on commit
1ab7988 (the same circuit) found ls_tail's top plate 510 mV below its well
``g_tail``, against 299 to 310 mV for the analog devices before. In the gap
after phi1 the pre-charge carries the floating top plate down with the bottom
plate, by hi less near, and while the storage is still empty the well sits on
lo. With commit dd81a07 added, the same THD command read -54.98 dB at the
nominal sample and all four samples missed (-11.4, -18.6, -12.5 and
-31.3 dB, three of them with the swing 13 to 23% over). We did not find why
the samples rail. A likely cause, not checked, is that with xs2 nearly off in
phi1 each stored voltage rests on a balance of small charges, which the
mismatch of the added devices and of the switches tips. The glitch figures
of the extracted core therefore stand as in the CI run of commit 3a62de9,
and the cure has to hold each stored voltage to its replica first, through a
gate drive of xs2 referenced to lo.

Gate-side switch with its body below its source
-----------------------------------------------

The gate-side switch xs2 of each PMOS-gate shift joined the flying
capacitor's gate-side plate to the replica's lo in phi1. It was an
nfet_g5v0d10v5 whose body sat on the gate node, about 0.6 V below lo, and its
clamped drive lifted its gate only 1.0 to 1.25 V above that well. It passed
nanoamps, so each storage kept the voltage that the run's start wrote into
it, and the start-up from empty capacitors stalled at ss_cold. The switch is
now a pfet_01v8 in its own n-well on lo. Lo is its source in both phases,
since the plate only visits lo and the gate below it, and its gate is kicked
below lo by a coupling capacitor and clamped to lo from above by a PMOS pair.
The drive then turns it on at lo less the kick wherever the plate starts.

Replica-side switch at the slow, cold corner
--------------------------------------------

The P replica's hi sits near 0.89 V at ss_cold, where an nfet_01v8 with its
gate at a 1.7 V vaux passes about 3.4 MOhm (a DC run at ss, 0 C), a time
constant longer than phi1. A pfet_01v8 now carries that side of the bottom
plate beside the NMOS.

Plate kicks between phases
--------------------------

Between phases both plates of a flying capacitor float on a few femtofarads,
so the last switch to open and the first to close kick them. In the first
runs of the new drive these kicks forward-biased xs2's drain into its lo
n-well by 167 mV at tt. The switches are now ordered so that every kick that
cannot be avoided pushes the plates away from the well junctions, and a dummy
PMOS on the bottom plate lifts them back as the drive-side switch opens.

Slow drive-side edges past the rails
------------------------------------

The long devices that slow the drive-side switch's edges had the switching
signal on their gates. Their channel charge moved gate_s3 about 50 mV past
both rails at ff_hot, which left 1.954 V across a 1.8 V device. The long
devices now keep their gates on the rails and short devices in series
switch. We take this to be the pair behind the -0.175 V rating headroom
recorded at ls_op's drive-side switch at ff_hot, but the old circuit was not
rerun to show it.

Input shifts pulling their replica pair
---------------------------------------

Both input storages share one replica pair, so a stored error pulls the pair
along and the error closes more slowly than Cf/(Cs + Cf) gives. With 2.5 pF
flying capacitors the recovery run left 2.26 mV of 20 mV at ss_cold on the
schematic core. A stiffer replica string (0.4 uA) helped less and moved the
pair's voltage by 5 mV.

Gate-side plate charge on the extracted core
--------------------------------------------

Every capacitance from a flying capacitor's gate-side plate to a node that
does not follow it (vss, lo, the switch gate) carries charge Cp (lo - g) into
the gate each period, so the storage settles off its replica pair by about
-Cp (lo - g) / Cf. On the extracted core the gate-side plates carried 25 to
47 fF to vss, 10 fF to lo and 6 fF to the switch gate, mostly from a long
metal 4 run to the shift's spine and a metal 2 track between the lo and
switch gate tracks. With ls_tail's 0.56 pF flying capacitor its storage was
still falling at -45 mV after 25 periods of the recovery run at ss_cold, and
the input and output shifts sat 7 to 11 mV off (``signoff sim
signoff/vga.toml recovery --corner ss_cold`` on commit c5fb2e5). The layout
now places each flying capacitor beside its gate-side switches and runs the
top plate's short bus over metal 3 on the bottom plate, which leaves 3.4 to
4.4 fF to those nodes, and ls_tail's flying capacitor is now half its storage
(2.25 pF). The same run on that layout, with the circuit of commit c1bf0e5,
left every storage within 1.8 mV of its replica pair and at most 1.73 mV of
the 20 mV error. Larger flying capacitors on every PMOS-gate shift (5, 2.25
and 7.5 pF) with the old layout took the tail's error to -16 mV, and 4.5 pF on
the tail to -8.4 mV, but they loaded the P replica pairs, which sagged by 15
to 19 mV over the run, so they were not kept.

PMOS clamp nodes at power-up
----------------------------

The gate-side switch's clamp pair holds the high level of its two coupled
nodes at lo. While vaux rises, whichever of the two drives is high lifts its
node from lo with it before the other node has ever been kicked below lo to
turn its clamp on, so the node's drain junction into the lo n-well carries
the coupling current. The start-up run at tt on the schematic core of commit
65dc9de showed 638 mV at ls_tail's clamp node. The first refresh edge after
the held start of every other run does the same, which is why the step run is
scanned from its eighth period. We have no cure yet. A first edge that kicks
one node down before the other is lifted needs a drive that is already high,
which the rising vaux cannot give.

Planted fault that missed the drawn core
----------------------------------------

The first planted fault on the new drive changed the coupling capacitor in
the schematic only, and its copy kept the clean tree's drawn core, so the
recovery row did not move in the CI run of commit c1bf0e5. The fault now
redraws the core (``make layout``). Drawn 0.6 um a side it no longer matched
its layout, since the kit's generator draws 2 um at the least, and at 2, 3
and 4 um the weak switch left ls_inp 15 to 21 mV off its replica pair, so the
bench stopped with no figure, which is no catch. At 5 um a side the row is
missed with a figure (4.36 mV).

THD read while the input replica still sagged
---------------------------------------------

In the CI run of commit c1bf0e5 the thd row, both thd_offset runs and two of
the four mismatch samples gave no figure at ss_cold, since the output swing
came out 1.31 to 1.40% over 0.6 x vdd. Each run started its storage
capacitors at their replica pairs, but its flying capacitors where the first
operating point left them with both switches open. The first phi1 then drew
the two input flying capacitors (7 pF) across 0.6 V from the input replica's
24 pF hold, the pair sagged, and the storage followed it back over tens of
periods, through the window in which the bench reads its level gain (50 to
150 us). Every run from the held start now also starts each flying capacitor
across its storage, where a settled refresh leaves it, by the extracted plate
names that the recovery bench already used, so the THD bench became a
command. The THD run at ss_cold then read -54.67 dB with the swing 0.15% over,
the four mismatch samples -54.16 to -55.62 dB with the swing within 0.6%, and
thd_offset -50.02 and -58.43 dB (`signoff sim` on commit 9f3265e with the
truncation tolerance of the commit after it).

Looser tolerances that moved the taps or THD
--------------------------------------------

We tried cheaper simulator settings to cut CI time, each with the gain bench
at tt (whose taps are held to the RTL's) and the THD bench at tt on the
extracted core. Trapezoidal integration and ngspice's default charge tolerance
both left the RTL's taps for 7.8 to 69 us of the gain run, since the kit's
flip-flops again took data on the wrong edge. The bypass of unchanged devices
kept the taps but moved THD from -55.57 to -54.93 dB. A truncation tolerance of
twice the default (``trtol=14``) took a quarter fewer time points, moved THD by
0.02 dB and the gain errors by at most 3%, and kept the taps in the gain runs,
but in the CI run of commit e65f470 the tap0 flip-flop missed its edge in the
settle-and-hold run of ``ac`` at ff_hot, so that bench gave no figure, and a kit
flip-flop's node went 0.31 V past vaux instead of 0.15 V. We use the default
truncation tolerance again. On a 24 us copy of the offset deck at tt, KLU took 2.5 times fewer time
points than the sparse solver with our settings but as many with the default
charge tolerance and bypass, so we do not trust its solutions and keep the
sparse solver.

CI time out of reach with the logic in every run
------------------------------------------------

Three rounds of cuts left CI far over its budget of 120 CPU-minutes, so we
measured where a period's cost sits and what the rows themselves need. Each
figure below comes from a 24 us copy (three refresh periods) of the deck that
``signoff sim signoff/vga.toml offset --corner tt --samples 0`` wrote on
commit 85e4f36, run with ngspice's ``rusage all``, two copies side by side on
the otherwise idle machine.

.. list-table::
   :header-rows: 1

   * - Copy
     - Time points
     - Iterations
     - Transient, CPU s
     - Device loading, CPU s
     - Netlist expansion and parsing, CPU s
   * - As used in CI
     - 2,165
     - 7,096
     - 49.1
     - 31.4
     - 15.3
   * - ``vga_ctrl`` replaced by sources that hold its outputs
     - 2,048
     - 6,748
     - 16.9
     - 10.3
     - 3.6
   * - Default charge tolerance
     - 1,218
     - 4,594
     - 53.3
     - 32.8
     - 15.3
   * - Default charge tolerance and twice the truncation tolerance
     - 961
     - 3,732
     - 43.5
     - 26.8
     - 15.3

The logic's 626 kit-cell devices and their extracted wiring take two thirds
of each transient and three quarters of each netlist's set-up, but they hardly
change the number of time points. Those gather at the four clock edges (110 to
160 points each), where the level shifts' switches and drivers change state.
Looser tolerances take fewer points, but each of them costs more, so they save
at most a tenth, and they put the taps off the RTL (the note above).

The rows set a floor on the periods simulated. THD reads two tone periods
(25 refresh periods) in each of 9 runs, the offset row reads 30 samples that
each wait 6 periods for the 18 dB code, the start-up run must reach past the
1000 us limit at 3 corners, gain reads 8 periods at each of 4 codes after each
code's 6-period latency, and recovery runs 25 periods 4 times. That is about
1,100 periods before any settle, against the 1,810 that CI simulates now. At
the 16 to 19 CPU-seconds of a whole-circuit period with ``vga_ctrl`` as
transistors, 1,100 periods alone take 300 to 350 CPU-minutes. Only without
the logic (about 5.6 CPU-seconds a period) would the floor come near 120, and
the plan keeps ``vga_ctrl`` as transistors in every transient. The budget is
therefore out of reach with this plan, and ``ci_time`` stays open with its
best figure.

The third round cut the offset run from 8 to 7 periods. Read over the seventh
period alone, three mismatch samples at tt moved by 0.02 to 0.29%
(``signoff sim signoff/vga.toml offset --corner tt --samples 3`` on commit
85e4f36 with and without the cut). The iq2 run cut from 8 periods to 6, read
over periods 3 to 6, moved iq2 by 2.0% at tt (11.80 against 11.57 uA), since
the current still drifts in the first periods after the held start, so that
cut was not kept.

Stored-voltage change across the clip read on a sagging replica
---------------------------------------------------------------

The row ``overload_shift`` read 2.61 mV at ss_cold (ls_inp -2.61 mV, ls_inn
-2.60 mV, ls_op -1.83 mV), and most of it is not the clip. We reran copies of
the step deck that ``signoff sim signoff/vga.toml power_up --corner ss_cold``
wrote on commit 85e4f36, alone with ngspice, and read the bench's instants
(316 and 516 us). The step run starts from the held operating point, where no
refresh loads the replica pairs. Once the refresh runs, each phi1 charges the
two input flying capacitors' bottom-plate parasitics (about 65 fF each on the
extracted core) from the input pair's hi, a load of 10 to 12 nA. The input
pair then sags about 18 mV with a slow mode of 165 us, and the 316 to 516 us
window catches 1.75 mV of that tail, which the input storage follows. A fit of
the pair before the clip predicts -1.79 mV over the window against -1.75 mV
in the run. With the pair held stiff by 10 nF to ground (a diagnostic copy
only), ls_inp moved by only -0.26 mV across the clip. ls_op's -1.83 mV is
about -1.0 mV of the same sag on its own pair (a 138 us mode) and -0.70 mV of
its own residue, the division of d_out's swing by g_op's parasitics.

As a third attempt we doubled the input replica string's current (5 MOhm,
0.2 uA, the feed widened to match). In the step copy at ss_cold the sag fell
to 12 mV with a 124 us mode, ls_inp read -1.19 mV and the row 1.83 mV
(ls_op). THD at ff_hot then fell from -52.20 to -51.49 dB (``signoff sim
signoff/vga.toml thd --corner ff_hot --samples 0``), and ``thd_offset`` in
the plus sign at ss_cold read -49.89 dB in a copy of its deck, which misses
-50 dB, so the change was not kept. The start-up run, the other corners and
the other benches were not run with it.

The fourth attempt left the circuit alone and let the pairs settle before the
clip. The clip moved to its own run, in the logic's digital view, with the
tone from 500 us and the clip from 600 us, while the transistor step run
keeps the code steps alone. The row then read 0.47 mV at tt and ss_cold and
0.86 mV at ff_hot (``signoff sim signoff/vga.toml power_up`` at each corner
on the tree of commit 96102aa with the change, figures computed from the
overload run's waveforms by the bench's own functions since its start-up runs
were stopped early). At ss_cold about 0.45 mV of the figure is still the
input pair's sag, which moved ls_inp by 1.53 mV in the 200 us before the
clip, so the clip itself moves the input storage by less than 0.1 mV. The
clean-clone CI run of commit d871a90 read the same three figures.

Start-up boost held to the unloaded pair level
----------------------------------------------

With the refresh now restoring every storage, we tried the P replica boost
again in a copy (not kept). Each pair got a copy at four to eight times its
current, built from devices equal to the pair's, joined onto hi and lo while a
period-counting timer in the refresh gate held boost high for about 50 periods
after preset fell. In a reduced deck (the core from its schematic, the logic
replaced by sources) the latest settle fell to 578 us at ss_cold and 538 us at
tt. On the extracted core ``signoff sim signoff/vga.toml power_up --corner
ss_cold`` on commit 85e4f36 with the copy read 841.9 us against 996 us, with
every residue within 3.3 mV. The copies hold each pair at its unloaded level,
but on the extracted core the refresh's plate load pulls the pairs 8 to 18 mV
below it (the note above), so once boost let go at 610 us the input pair fell
with its own slow mode and ls_inp took until 842 us to come within 2 mV. The
new switch onto the input pair's lo kept only 36 mV of headroom to its rating
at ss_cold, with lo dipping to -0.21 V during the vaux ramp, and would likely
pass it at ff_hot with vaux at 1.9 V. tt and ff_hot were not run on the
extracted core. The boost therefore waits for a smaller plate load on the
pairs, which would also shorten their slow mode.

The logic's RTL inside the transient
------------------------------------

To take the kit cells out of the runs where the code is set once, we first
ran ``vga_ctrl``'s RTL inside ngspice with ``d_cosim`` and Icarus. Every bench
takes a first operating point, then ``reset``, then the transient, and
Icarus's simulation library did not start a second time within one ngspice
process. The second start found no ports, so the taps never moved, and in a
small deck ``op`` followed by ``tran`` hung. Icarus also gives a SystemVerilog
source a ``$unit`` scope, which the shim took for the top module until the
RTL went through Yosys to plain Verilog. We use the mapped cells as XSPICE
digital gates instead, which go through the operating point, ``reset`` and
the transient like any other element.

Time points that XSPICE adds
----------------------------

The digital view costs more than its gates. On a 24 us copy of the offset
deck at tt (commit 71b2d50 with the view in place of the kit cells), the run
took 2,909 accepted time points and 27 CPU seconds, against 1,681 and 58 s
with the kit cells as transistors and 1,582 and 16 s with the logic's outputs
held by sources. One ``adc_bridge`` on a fixed node, with the sources in
place, gave the same 2,909 points, so the cost lies in how ngspice steps once
any XSPICE element is present. At the phi1 edge we looked at, its first step
after the breakpoint fell to 6 ps from 42 ps. We did not find an option that
changes this, so the digital view runs at about half the cost of the
transistors rather than a quarter.

THD at 70 C and the low supply
------------------------------

The three corners put the 0.45 V supply with 0 C and 70 C with 0.55 V, so no
CI run took both. At 70 C and 0.45 V the THD bench read -48.06 dB at tt,
-48.08 dB at ss (vaux 1.7 V, high passives) and -47.69 dB at ff (vaux 1.9 V,
low passives) on the extracted core of commit 9a6ec9f (``signoff sim
signoff/vga.toml thd --corner CORNER --samples 0 --at vdd=0.45 --at
temp=70``), each set by the third harmonic. The output's mean sat 9 to 11 mV
under mid-supply and its lower crest 53 mV above ground, under 2 kT/q at 70 C,
so the output NMOS M6 left saturation there. Near an inversion coefficient of
2 it then needed a gate step on ``d_out`` that the first stage's gain, lowest
when hot, could not hide.

We compared remedies on a small deck outside the repository, the op-amp alone
with each shift an ideal source copying its replica pair, the real ladder and
gain switch, and ngspice's Fourier analysis. It read THD 1 to 3 dB better than
the bench. A smaller input shift, a longer input pair or longer mirror devices
each gained 3 to 4 dB there, all by moving headroom from the tail source to
the input pair. Lowering ``d_out`` through the load, on and op ratios gained 2
dB.

The first attempt on the whole circuit lowered the input pair's ratio from
0.888 to 0.84. THD at 70 C and 0.45 V came to -50.35 dB (tt), -50.04 dB (ss)
and -50.36 dB (ff). The small deck left the tail source only 53 mV at ss, 0 C,
0.45 V, though, the 18 dB bandwidth at ss_cold fell from 259 to 209.9 kHz, and
THD with 1.5 mV of input offset missed at -49.92 dB (``thd_offset``). It was
not kept.

The second attempt made M6 three times as wide and lowered its shift, ratio
0.738 to 0.64, which held the second-stage current at tt within 1% and put M6
near an inversion coefficient of 0.7. THD at 70 C and 0.45 V came to -52.56 dB
(tt), -52.55 dB (ss) and -52.27 dB (ff), -55.24 dB at ff_hot and -54.04 dB
with the offset at ss_cold. The second-stage current at ss_cold fell by a
tenth, though (4.72 against 5.22 uA in the ``ac`` bench), and the phase margin
with it, to 61.67 degrees at ss_cold and 52.01 degrees at ss, 0 C, 0.45 V with
low passives, against 53.08 degrees before (``signoff sim
build/crossings/crossings.toml ac --corner ss_cold_low_rc``).

We kept the wide M6 with ratio 0.66, which gives the second stage 13% more
current at tt (13.1 uA). In single-bench runs on commit 1a71c90, THD at 70 C
and 0.45 V reads -51.86 dB at tt, -51.79 dB at ss and -51.62 dB at ff, the
phase margin is 64.0 degrees at ss_cold and 54.39 degrees at the low-passives
crossing, and the second-stage current over temperature and process at 0.5 V
stays within 0.85 to 1.43 of typical. The rows ``thd_hot_low_tt``,
``thd_hot_low_ss`` and ``thd_hot_low_ff`` now run this crossing in CI.

Phase margin at slow transistors with low passives
--------------------------------------------------

At ss, 0 C, 0.45 V and vaux 1.7 V with low resistors and capacitors the
phase margin at the 0 dB code was 54.39 degrees, against 64.0 at ss_cold,
where only the passives are high (``signoff sim signoff/vga.toml ac --corner
ss_cold --at low_rc=1`` and ``--corner ss_cold`` on commit e042af0, extracted
core). The loop gain's phase was within 2.5 degrees between the two from
100 kHz to 10 MHz, while its magnitude stood 3.7 to 4.4 dB higher from
10 kHz up with low passives, so the crossover rose from 863 to 1235 kHz. The
first-stage current is set by poly resistors and the Miller capacitor is MIM,
so the crossover follows 1/RC, and the kit's R times C moves by about 1.67
between the passives' corners. The output pole follows the transistors, and
the poly zero resistor was at its lowest just where its lead was needed most.

We compared remedies by rerunning the held AC decks of those runs at the 0 dB
and 18 dB codes with one device changed in the extracted core, by a script
outside the repository. A poly zero resistor 0.8, 1.2 and 1.5 times as long
read 53.6, 55.2 and 56.3 degrees. A Miller capacitor 9% larger read 56.7
degrees but cut the 18 dB bandwidth at ss_cold from 256.5 to 232.8 kHz, and
it would take 9% off the loop gain that holds THD. A triode NMOS on vaux in
place of the poly resistor, 1 um wide and 4, 5 or 6 um long, read 59.8, 61.9
and 63.9 degrees, since its resistance follows the transistors and not the passives.
In a kit-only operating point a 1 um by 5 um device gives 21 to 25 kOhm with
tt, ss at 0 C and ff at 70 C and its source at 0.1 to 0.2 V, against about 8
to 11 kOhm for the poly resistor over its corners.

The zero resistor is now that 1 um by 5 um NMOS, its gate on vaux, which puts
vaux on the op-amp. This was the first attempt, and it is kept. The core was
drawn again with the device in the NMOS row. On the redrawn core the phase
margin is 61.97 degrees with slow transistors and low passives, 69.89 at
ss_cold, 76.42 at tt and 78.97 at ff_hot, and the 18 dB bandwidth at ss_cold
is 247.0 kHz (``signoff sim signoff/vga.toml ac --corner CORNER`` on commit
bcb2ef4). THD at tt
reads -59.53 dB with a -25.8 dBc spur and 13.99 uW (``signoff sim
signoff/vga.toml thd --corner tt --samples 0``), against -59.62 dB, -25.7 dBc
and 14.0 uW in the CI run of commit 9a09a90.

In the CI run of commit e9d98cf every row that held before held again, apart
from one THD mismatch sample. The redrawn core is extracted with its devices
numbered anew, so the four fixed-seed samples took new draws, and sample 3
read -47.85 dB at ss_cold with its output 24 mV under the nominal run's. Its
own deck, rerun with an ideal 10 kOhm in place of the NMOS zero resistor and
every draw the same, read -47.89 dB, and the 30 offset samples rerun the same
way moved by 1.4 to 3.9 uV. The miss is therefore that draw's input offset,
which the open offset item covers, and the row stands on the pending list.

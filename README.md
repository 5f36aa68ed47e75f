# cattail-vga

cattail-vga is a variable-gain amplifier for hearing-aid and wearable-sensor
chips that run from a single cell. It works from a 0.45 to 0.55 V rail on
SKY130 and gives gains of 0, 6, 12 and 18 dB into 10 pF. Every gate of its
op-amp sits behind a switched-capacitor level shift. Each shift is refreshed
from a threshold-extracting replica of its own device type, so the shift is a
set fraction of the real threshold and the bias currents follow process and
temperature. The replicas, the refresh switches and the control logic run
from a 1.7 to 1.9 V auxiliary rail, which the host supplies together with a
two-phase non-overlapping refresh clock.

```
            vaux ──────────┬──────────────┬──────────────┐
                     ┌─────┴──────┐ ┌─────┴──────┐ ┌─────┴────┐
 phi1,phi2 ─────────►│vt_replica_n│ │vt_replica_p│ │ vga_ctrl │◄── g1 g0 hold rst_n
                     └─────┬──────┘ └─────┬──────┘ └──┬────┬──┘
                           │ pairs        │ pairs     │ref │tap[3:0]
            ┌──────────────┴──────────────┴───────────┴─┐  │
 vcm_ref ──►│ vga_core: opamp and six level_shift cells  │  │
            │ (+) input          (-) input    out ───────┼──┼───────► out (10 pF)
            └────────────────────────┬───────────────────┘  │
                                     │ virtual ground       │
 in ──► ladder (res_high_po, 90 units) ─► taps ─► gain_switch ◄┘
```

## Results

The figures come from the run of `.ci/run` on a clean clone of commit
8200bdb, which exited 0 with SIGNOFF OPEN on the amplifier, every failed row
being on the pending list, and SIGNOFF PASS on the drawn core. The run of
commit e9d98cf, with the same circuit and benches, read the same figures. The output's start-up times come from `signoff sim signoff/vga.toml power_up` at each corner on commit 4714137, with the same circuit, whose row figures read as in CI. Every whole-circuit row simulates `vga_core` extracted from
its layout (wiring capacitance) and the other analog blocks from their
schematics with junction areas and estimated wire loads on the top's nets.
The logic runs as its kit cells, extracted from their own layout, in the
power-up bench's step and ramp runs and in the THD run at tt, and as the same
mapped cells in XSPICE digital gates elsewhere (CI time below). The worst value over tt, ss_cold and ff_hot is given where a row runs at
more than one corner. The target column is our own design target and is no
gate.

| row | limit | result | worst corner | source | target | status |
|---|---|---|---|---|---|---|
| gain error, typical (`gain_tt`) | at most 0.2 dB | 0.128 dB | tt, 18 dB code | extracted core | | met |
| gain error, every corner | at most 0.5 dB | 0.144 dB | ff_hot | extracted core | | met |
| power-up to a settled output, storage capacitors discharged (`startup`) | at most 1000 us | output within 5 mV by 617.7 us at tt, 793.8 at ss_cold, 481.6 at ff_hot. The row also waits for every stored voltage to come within 2 mV of its mean over the run's last four periods, which gives 964.0, 996.0 and 889.8 us. The input-pair storages do not settle within 2 mV in 1000 us at tt and ss_cold, since they are still moving at the end of the 1036 us run. | ss_cold | extracted core | 700 us | met |
| refresh recovery, 20 mV started both ways, after 25 periods (project row) | at most 2 mV | 1.72 mV (ls_op) | ss_cold | extracted core | | met |
| THD, 10 kHz, 18 dB, 0.6 x vdd peak to peak | at most -50 dB | -59.53 dB at tt, -57.60 at ss_cold, -54.75 at ff_hot | ff_hot | extracted core | -54 dB | met |
| THD on four mismatch samples at ss_cold (project row) | at most -50 dB | -56.44, -57.83, -47.85, -56.26 dB | ss_cold, sample 3 | extracted core | -54 dB | missed |
| THD with 1.5 mV of input offset (project row) | at most -50 dB | -53.07 dB (plus), -60.26 dB (minus) | ss_cold | extracted core | | met |
| THD at 70 C and 0.45 V, tt, ss and ff (project rows) | at most -50 dB | -51.79 dB at tt, -51.71 at ss, -51.57 at ff | ff | extracted core | | met |
| closed-loop bandwidth at 18 dB | at least 200 kHz | 247.0 kHz (349.6 at tt, 478.3 at ff_hot) | ss_cold | extracted core | 230 kHz | met |
| phase margin, every code, refresh held | at least 55 deg | 69.9 deg (76.4 at tt, 79.0 at ff_hot) | ss_cold | extracted core | 60 deg | met |
| phase margin at ss, 0 C, 0.45 V with low resistors and capacitors (project row) | at least 55 deg | 62.0 deg | ss_cold, low passives | extracted core | 60 deg | met |
| phase margin, core's configuration | at least 55 deg | 69.9 deg | ss_cold | extracted core | 60 deg | met |
| power, typical | at most 30 uW | 14.0 uW | tt | extracted core | | met |
| input offset, 3 sigma of 30 samples. It is the op-amp's input offset, between the virtual ground vg and vcm. Referred to in, it is (1 + 1/G) times as large, with G the gain as a ratio, so twice at 0 dB. | within 15 mV | -6.7 to +4.4 mV | tt | extracted core | | met |
| input noise 20 Hz to 20 kHz, estimate | at most 50 uVrms | 40.9 uVrms | tt | extracted core | 45 uVrms | met |
| second-stage current ratio to typical (13.10 uA) | 0.5 to 2 | 0.85 to 1.43 | ss 0 C, ff 70 C | extracted core | | met |
| second-stage current at 0.45 and 0.55 V (project row, printed) | | 6.7 to 26.9 uA | | extracted core | | printed |
| gain-code skew, time on a third tap (project row) | 0 us | 0 us | all | extracted core | | met |
| stored-voltage change across a clip (project row) | at most 2 mV | 0.81 mV (0.48 at tt, 0.50 at ss_cold) | ff_hot | extracted core | | met |
| least headroom to a device rating | at least 0 V | -0.163 V (the inner node of ls_inn's slow drive-side inverter at a refresh edge, -0.155 V in a kit flip-flop) | ff_hot | extracted core | 50 mV | missed |
| largest junction forward bias | at most 25 mV | 841 mV (a clamp node of ls_inn's gate-side switch at power-up) | tt | extracted core | 25 mV | missed |
| THD stretch, typical | at most -60 dB | -59.53 dB | tt | extracted core | | stretch, missed |
| refresh spur stretch | at most -60 dBc | -25.8 dBc at tt, -29.1 at ff_hot, -22.5 at ss_cold | ss_cold | extracted core | | stretch, missed |
| model THD against transistors | within 3 dB | not built | | | | pending |
| logic bench, reset test, flow slack and routing | | not built | | | | pending |

Every refresh switch is driven from its own source, so each storage capacitor
follows its replica pair, and every run from the held start also starts each
flying capacitor across its storage. With that start the THD rows at ss_cold
read the swing within 0.6% of 0.6 x vdd. Each redrawn core is extracted with
its devices numbered anew, so the four fixed-seed mismatch samples get new
draws whenever the layout changes. In this run sample 3 misses at -47.85 dB
with its output 24 mV under the nominal run's. The same draws with an ideal
10 kOhm in place of the NMOS zero resistor read -47.89 dB (the sample's own
deck rerun with ngspice), so the draw's input offset sets it and not the
compensation. The offset against the THD budget at ss_cold is an open item,
and the row stands on the pending list. THD at 70 C and
0.45 V is read at each process since no corner pairs the two (crossings
note). The stored-voltage change across a clip is
read from a clip at 600 us, once the replica pairs have settled from the
held start (failure notes). Rows that are not met,
and the parts not built yet, stand in `signoff/pending` with their figures.

## Using it

The project needs these tools on the machine: ngspice 45, Yosys with
`read_slang`, Magic, a Python with KLayout's module (`$PYTHON_EXE`), Python 3
with NumPy, the SKY130 kit under `$PDK_ROOT`, and `signoff`, the project's sign-off command. `signoff` judges every figure
against the specification's locked limits. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make main` | synthesises the logic, then runs the whole amplifier at typical and prints its gain at each code and its THD at 18 dB |
| `make test` | the measurement tests, then `signoff run` on `signoff/vga.toml` and on `signoff/vga_core.toml`; CI runs this through `.ci/run` |

While designing, one bench at one corner is `signoff sim signoff/vga.toml BENCH --corner tt`.
Every run starts from a first operating point in which each storage gate is
held at its drive node less its own replica pair's voltage, so a run at any
corner, supply or mismatch sample starts from its own state and no table needs
rewriting after a circuit change.

| command | what it does |
|---|---|
| `make layout` | draws `vga_core` into `build/gds/vga_core.gds` (part of `make build`) |
| `make layout-picture` | redraws `doc/vga_core_layout.png` from that layout |
| `make crossings` | gain, THD, AC and iq2 at the specification's crossings, outside CI (`doc/crossings.rst`) |
| `make spur-split` | the THD run with each level shift refreshing alone, on the schematic core, outside CI |

## CI time

`.ci/run` on a clean clone of commit 8200bdb with an empty HOME took 102.0
minutes on 8 cores and 667.4 CPU-minutes (662.8 user and 4.6 system) and
exited 0, with the spec group alone taking 86 minutes and the two planted
faults 16 more. The run of commit e9d98cf, started 83 minutes earlier on the
same machine with the same circuit and benches, read the same figures in 56.8
minutes and 380.4 CPU-minutes (spec group 47 minutes), and the run of commit
9a09a90 took 53.9 minutes and 370.3 CPU-minutes. Since the same decks took
1.75 times the CPU time, each core did less work a minute in the later run,
from another load on the host or a lower clock, which we did not find out.
Such a machine brings a run near the 120 minutes within which CI must finish.
The run of commit e15eeb2, which changes documents only, took 103.8 minutes and
737.2 CPU-minutes (732.0 user and 5.2 system) and exited 0, with the same
startup, offset, thd_offset and thd_mismatch figures, the only ones we compared.
The run of commit d871a90, with three THD runs fewer, took 74.9 minutes and 508.4 CPU-minutes, the run of commit 6a59e75 75.6 minutes
and 520.2 CPU-minutes, and the run of commit 1241d8f, with the logic as
transistors in every transient, 89 minutes and 589.3 CPU-minutes. All of
them are far over the 30 minutes that CI aims at and the 120 CPU-minutes of
our budget, which stands in `signoff/pending` (`ci_time`).

The logic's kit cells were the largest cost of every whole-circuit period, so
`vga_ctrl` now runs as its kit cells only where the logic itself or its
supply is read. These are the step and ramp runs of `power_up` and the THD
run at tt, which gives the power. Every other run holds the same mapped cells
as XSPICE digital gates with kit inverters as outputs (design review, E1 to
E4). On a 24 us copy of the offset deck at tt that view took 27 CPU-seconds
against 58 s with the kit cells, not the 16 s of outputs held by sources,
because ngspice takes many more time points once any XSPICE element is in
the netlist (failure notes). In the CI run of commit 6a59e75 every figure
read within 0.04 dB or 1% of the run of commit 1241d8f, and the start-up
times were the same to 0.1 us. The run of commit d871a90 read the same
figures again, apart from the change across a clip, which it reads later.

The table gives each bench's runs in the CI run of commit e9d98cf, the
refresh periods of each run, the logic's view, and the wall minutes of its
run folders, summed. The machine's 8 cores carried more ngspice runs than
cores for most of the run, so a run took longer than it does alone.

| bench | runs | periods a run | logic | minutes, run folders summed |
|---|---|---|---|---|
| power_up | 3 corners, each with four runs side by side | 130.5 (start-up), 7.5 (ramp), 27 (steps), 102 (overload) | digital, kit cells, kit cells, digital | 121 |
| thd | 10 (3 corners, 70 C at 0.45 V with each process, 4 mismatch samples) | 45 | kit cells at tt, digital otherwise | 101 |
| offset | 30 mismatch samples | 7 | digital | 41 |
| gain | 3 corners and the crossed-taps fault | 56 | digital | 67 |
| iq2 | 13 (tt, 6 temperatures, 6 supplies) | 8 | digital | 14 |
| ac | 4 (3 corners and ss_cold with low passives), and 3 in the core's configuration | 27 of settling and holding, then 4 AC sweeps | digital | 40 |
| thd_offset | 2 at ss_cold | 45 | digital | 7 |
| recovery | 2 at ss_cold, and 2 for its fault | 25 | digital | 7 |
| noise | 1 | 15 of settling and holding, then `.noise` | digital | 2 |

Even with no logic at all, 120 CPU-minutes would not cover the about 1,240
periods that the rows themselves read. The start-up run is the longest single
run, and its length is set by how fast the input replica fills the input
storage (design review, D3).

## Layout

`layout/vga_core.py` draws the core from its schematics' sizes with Magic's
device generators and KLayout's Python module: the op-amp, its six level
shifts and the two 20 pF input arrays interleaved in columns inside a ring of
dummies. Each PMOS-gate shift keeps its gate-side NMOS switch in its own
isolated p-well over deep n-well, its gate-side PMOS switch and clamp pair in
an n-well on its replica's lo, and its flying capacitor beside those switches,
with the gate-side plate's short bus over metal 3 on the bottom plate. The
two NMOS-gate shifts have no isolated well. `signoff/vga_core.toml` checks
the core with the kit's KLayout deck and Magic (DRC), matches it against the
schematic (LVS), extracts its capacitance and holds the phase margin on the
extracted core. In the CI run of commit e9d98cf it passed DRC in both tools,
matched 358 devices and 21 ports, extracted 11,274 fF of wiring over
384,209 um2 and held the phase margin at 76.4 deg (tt), 69.9 deg (ss_cold)
and 79.0 deg (ff_hot) at the worst code, against the 55 deg limit and our
60 deg target (SIGNOFF PASS). The same extracted core stands in every row of
`signoff/vga.toml`. The core is larger than the 260 um a side of the plan,
since its blocks are placed sparsely.

![vga_core layout](doc/vga_core_layout.png)

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `vga.spice` is the top, included by the benches |
| `rtl/` | `vga_ctrl.sv`, its Yosys script and the generators of its transistor netlist and its digital view |
| `benches/` | ngspice decks and the command benches, with their measurement scripts |
| `measure/` | measurement code (spectra, Tian loop gain, device stress, noise sums), tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the script that draws `vga_core`, and the one that draws its picture |
| `doc/` | datasheet, design review, design failures and the crossing runs |

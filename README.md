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

The figures come from the run of `.ci/run` on a clean clone of commit c1bf0e5
(102 minutes on 8 cores). That run exited 2, on rows that its pending list
did not yet name and on the planted `weak_gate_kick` fault, whose copy kept
the clean tree's drawn core. The commits after it change the pending list,
that fault, the order in which `make test` runs the two configurations and
documents, and no circuit or bench. Every whole-circuit row simulates
`vga_core` extracted from its layout (wiring capacitance), the logic's kit
cells extracted from their own layout, and the other blocks from their
schematics with junction areas and estimated wire loads on the top's nets.
The worst value over tt, ss_cold and ff_hot is given where a row runs at more
than one corner. The target column is our own design target and is no gate.

| row | limit | result | worst corner | source | target | status |
|---|---|---|---|---|---|---|
| gain error, typical (`gain_tt`) | at most 0.2 dB | 0.132 dB | tt, 18 dB code | extracted core | | met |
| gain error, every corner | at most 0.5 dB | 0.153 dB | ff_hot | extracted core | | met |
| start-up from empty storage capacitors, judged against the replicas | at most 1000 us | 964 us at tt, 996 at ss_cold, 890 at ff_hot | ss_cold | extracted core | 700 us | met |
| refresh recovery, 20 mV started both ways, after 25 periods (project row) | at most 2 mV | 1.73 mV (ls_op) | ss_cold | extracted core | | met |
| THD, 10 kHz, 18 dB, 0.6 x vdd peak to peak | at most -50 dB | -55.6 dB at tt, -51.7 at ff_hot; no figure at ss_cold, where the swing is 1.31% high | ss_cold | extracted core | -54 dB | open |
| THD on four mismatch samples at ss_cold (project row) | at most -50 dB | -54.4, -52.4, -49.0 and -53.6 dB, two with the swing over 1% high | ss_cold | extracted core | -54 dB | open |
| THD with 1.5 mV of input offset (project row) | at most -50 dB | -49.3 dB (plus), -55.9 dB (minus), the swing 1.34% high | ss_cold | extracted core | | open |
| closed-loop bandwidth at 18 dB | at least 200 kHz | 265 kHz | ss_cold | extracted core | 230 kHz | met |
| phase margin, every code, refresh held | at least 55 deg | 65.5 deg (66.4 at tt, 66.8 at ff_hot) | ss_cold | extracted core | 60 deg | met |
| phase margin, core's configuration | at least 55 deg | 65.5 deg | ss_cold | extracted core | 60 deg | met |
| power, typical | at most 30 uW | 13.5 uW | tt | extracted core | | met |
| input offset, 3 sigma of 30 samples | within 15 mV | -7.5 to +4.5 mV | tt | extracted core | | met |
| input noise 20 Hz to 20 kHz, estimate | at most 50 uVrms | 40.9 uVrms | tt | extracted core | 45 uVrms | met |
| second-stage current ratio to typical (11.57 uA) | 0.5 to 2 | 0.90 to 1.33 | ss 0 C, ff 70 C | extracted core | | met |
| second-stage current at 0.45 and 0.55 V (project row, printed) | | 6.5 to 21.6 uA | | extracted core | | printed |
| gain-code skew, time on a third tap (project row) | 0 us | 0 us | all | extracted core | | met |
| stored-voltage change across a clip (project row) | at most 2 mV | 4.32 mV (1.98 at tt, 1.47 at ff_hot) | ss_cold | extracted core | | missed |
| least headroom to a device rating | at least 0 V | -0.163 V (a slow inverter's inner node in ls_inn) | ff_hot | extracted core | 50 mV | missed |
| largest junction forward bias | at most 25 mV | 842 mV (a clamp node of ls_tail's gate-side switch at power-up) | tt | extracted core | 25 mV | missed |
| THD stretch, typical | at most -60 dB | -55.6 dB | tt | extracted core | | stretch, missed |
| refresh spur stretch | at most -60 dBc | -26.0 dBc at tt, -29.3 at ff_hot, -22.8 at ss_cold | ss_cold | extracted core | | stretch, missed |
| model THD against transistors | within 3 dB | not built | | | | pending |
| logic bench, reset test, flow slack and routing | | not built | | | | pending |

Every refresh switch is now driven from its own source, so each storage
capacitor follows its replica pair. The `recovery` bench starts every storage
20 mV above its replica pair and then 20 mV below, and after 25 refresh
periods at ss_cold at most 1.73 mV of the 20 mV is left, with every storage
within 1.8 mV of its pair in both runs. The start-up from empty capacitors is
judged against the replicas too. The three THD rows at ss_cold give no figure
because the bench reads the level gain while the circuit still settles from
its held start, which sets the swing 1.3% high. Rows that are not met, and
the parts not built yet, stand in `signoff/pending` with their figures.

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
| `make spur-split` | the THD deck with each level shift refreshing alone, on the schematic core, outside CI |

## CI time

`.ci/run` on a clean clone of commit c1bf0e5 with an empty HOME took 102
minutes on 8 cores and 648.5 CPU-minutes (644.8 user and 3.8 system, from
`time bash .ci/run`), and ran the two configurations one after the other.
This is far over the 30 minutes that CI aims at and the 120 CPU-minutes of
our budget, and near CI's limit of 120 minutes, so `make test` again runs the
two configurations side by side, which saves the core's 8 minutes. The
amplifier's spec group took 76 minutes and its two planted faults 17 more.

The table gives each bench's runs in one CI run, the refresh periods of each
run and its CPU time at one corner. The CPU times come from single runs of
`signoff sim ... --schematic` on commit 65dc9de; the extracted core costs
about 1.7 times as much, and the start-up run of `power_up` took about 55
CPU-minutes a corner on the extracted core in the CI run above.

| bench | runs | periods a run | CPU seconds a corner, schematic core |
|---|---|---|---|
| gain | 4 (3 corners and the crossed-taps fault) | 68 | 402 |
| power_up | 3 corners, 2 runs each side by side | 130.5 (start-up) and 75.5 (steps and overload) | 2122 |
| thd | 7 (3 corners and 4 mismatch samples) | 45 | 305 |
| thd_offset | 2 at ss_cold | 45 | 646 for both |
| iq2 | 15 (3 corners, 6 temperatures, 6 supplies) | 8 (was 20) | 78 |
| offset | 30 mismatch samples | 8 (was 10) | 60 |
| recovery | 2 at ss_cold, and 2 for its fault | 25 | 474 for both, at tt |
| ac | 3, and 3 in the core's configuration | 10 of settling, then 4 AC sweeps | 241 |
| noise | 1 | 10 of settling, then `.noise` | 124 |

The iq2 and offset runs were cut after runs at tt showed the figures move by
at most 1.6% and 0.5%, and the step run of `power_up` now ends two periods
after the overload, which left its figures unchanged. About 85% of a run's
time points fall within 0.4 us of a clock edge. The start-up run is the
largest cost, and a shorter wait before vdd with a faster fill of the input
storage is the next cut.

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
extracted core. In the CI run of commit c1bf0e5 it passed DRC in both tools,
matched 358 devices and 21 ports, extracted 11,228 fF of wiring over
383,607 um2 and held the phase margin at 66.5 deg (tt), 65.5 deg (ss_cold)
and 66.8 deg (ff_hot) at the worst code, against the 55 deg limit and our
60 deg target (SIGNOFF PASS). The same extracted core stands in every row of
`signoff/vga.toml`. The core is larger than the 260 um a side of the plan,
since its blocks are placed sparsely.

![vga_core layout](doc/vga_core_layout.png)

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `vga.spice` is the top, included by the benches |
| `rtl/` | `vga_ctrl.sv`, its Yosys script and the generator of its transistor netlist |
| `benches/` | ngspice decks and the command benches, with their measurement scripts |
| `measure/` | measurement code (spectra, Tian loop gain, device stress, noise sums), tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `layout/` | the script that draws `vga_core`, and the one that draws its picture |
| `doc/` | datasheet, design review, design failures and the crossing runs |

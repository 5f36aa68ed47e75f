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

Every figure here is from transistor-level simulation of the schematic, with
junction areas and estimated wire loads, in a run of `.ci/run` (whose `make test`
calls `signoff run signoff/vga.toml`) on a clean clone of commit 1602065,
whose circuits and benches are those of this tree. The worst value over the corners tt, ss_cold and ff_hot is given
where the row runs at more than one. Nothing is drawn or extracted yet, and
the model does not exist yet.

| row | limit | result | worst corner | status |
|---|---|---|---|---|
| gain error, typical (`gain_tt`) | at most 0.2 dB | 0.139 dB | tt, 18 dB code | met |
| gain error, every corner | at most 0.5 dB | 0.167 dB | ff_hot | met |
| start-up from empty storage capacitors | at most 1000 us | 892 us | ss_cold | met |
| THD, 10 kHz, 18 dB, 0.6 x vdd peak to peak | at most -50 dB | -51.0 dB (-57.6 dB at tt) | ff_hot | met |
| THD with 1.5 mV of input offset (project row) | at most -50 dB | -52.5 dB | ss_cold | met |
| closed-loop bandwidth at 18 dB | at least 200 kHz | 272 kHz | ss_cold | met |
| phase margin, every code, refresh held | at least 55 deg | 68.5 deg | ss_cold, 0 dB code | met |
| power, typical | at most 30 uW | 12.0 uW | tt | met |
| input offset, 3 sigma of 30 samples | within 15 mV | 11.0 mV | tt | met |
| input noise 20 Hz to 20 kHz, estimate | at most 50 uVrms | 49.3 uVrms | tt | met |
| second-stage current ratio to typical (10.6 uA) | 0.5 to 2 | 0.75 to 1.38 | ss 0 C, ff 70 C | met |
| gain-code skew, time on a third tap (project row) | 0 us | 0 us | all | met |
| stored-voltage change across a clip (project row) | at most 2 mV | 4.11 mV | ff_hot | missed |
| least headroom to a device rating | at least 0 V | -0.33 V | ff_hot | missed |
| largest junction forward bias | at most 25 mV | 492 mV | tt | missed |
| THD stretch, typical | at most -60 dB | -57.6 dB | tt | stretch, missed |
| refresh spur stretch | at most -60 dBc | -37.8 dBc | ss_cold | stretch, missed |
| model THD against transistors | within 3 dB | not built | | pending |
| logic bench, reset test, flow slack and routing | | not built | | pending |

Rows that are not met, and the parts not built yet, stand in
`signoff/pending` with their figures, so the verdict is `SIGNOFF OPEN`.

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
| `make spur-split` | the THD deck with each level shift refreshing alone, outside CI |

CI_PARAGRAPH

## Layout

`layout/vga_core.py` draws the core from its schematic's sizes with Magic's
device generators and KLayout's Python module: the op-amp, its six level
shifts, each below-ground shift in its own isolated p-well over deep n-well,
and the two 20 pF input arrays interleaved in columns inside a ring of
dummies. `signoff/vga_core.toml` checks it with the kit's KLayout deck and
Magic (DRC), matches it against the schematic (LVS), extracts its
capacitance and holds the phase margin on the extracted core. In the CI run
of commit 34212ad it passed DRC in both tools, matched 370 devices and 21
ports, extracted 10,055 fF of wiring over 329,500 um2, and held the phase
margin at 60.0 deg (tt), 57.9 deg (ss_cold) and 58.8 deg (ff_hot) at the worst
code, against the 55 deg limit and our 60 deg target. The core is larger than
the 260 um a side of the plan, since its blocks are placed sparsely.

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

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

The figures come from the run of `.ci/run` on a clean clone of commit 34212ad
(41 minutes on 8 cores). Its circuits and benches are those of this tree,
which since then differs only in the planted fault's patch, the pending list
and the documents. The whole-circuit rows simulate the core from its
schematic, with junction areas on every device, the logic's kit cells
extracted from their own layout, and estimated wire loads on the top's nets.
The phase margin of the core's own configuration is on the extracted core.
The worst value over tt, ss_cold and ff_hot is given where a row runs at
more than one corner. The target column is our own design target, set for
room before extraction, and is no gate.

| row | limit | result | worst corner | source | margin | target | status |
|---|---|---|---|---|---|---|---|
| gain error, typical (`gain_tt`) | at most 0.2 dB | 0.138 dB | tt, 18 dB code | schematic | 0.062 dB | | met |
| gain error, every corner | at most 0.5 dB | 0.166 dB | ff_hot | schematic | 0.334 dB | | met |
| start-up from empty storage capacitors | at most 1000 us | 1004 us (852 at ff_hot) | ss_cold | schematic | -4 us | 700 us | missed |
| THD, 10 kHz, 18 dB, 0.6 x vdd peak to peak | at most -50 dB | -57.8 dB at tt; no figure at ff_hot (swing 1.21% low, -50.95 dB from its waveform) | ff_hot | schematic | | -54 dB | missed at ff_hot |
| THD on four mismatch samples at ss_cold (project row) | at most -50 dB | -37.0 to -48.6 dB from the waveforms, three without a figure (swing up to 2.3% low) | ss_cold | schematic | | -54 dB | missed |
| THD with 1.5 mV of input offset (project row) | at most -50 dB | -54.0 dB | ss_cold | schematic | 4.0 dB | | met |
| closed-loop bandwidth at 18 dB | at least 200 kHz | 267 kHz | ss_cold | schematic | 67 kHz | 230 kHz | met |
| phase margin, every code, refresh held | at least 55 deg | 73.9 deg | ss_cold | schematic | 18.9 deg | 60 deg | met |
| phase margin, core's configuration | at least 55 deg | 57.9 deg (60.0 at tt, 58.8 at ff_hot) | ss_cold | extracted | 2.9 deg | 60 deg | met |
| power, typical | at most 30 uW | 12.0 uW | tt | schematic | 18.0 uW | | met |
| input offset, 3 sigma of 30 samples | within 15 mV | -4.8 to +6.3 mV | tt | schematic | 8.7 mV | | met |
| input noise 20 Hz to 20 kHz, estimate | at most 50 uVrms | 43.5 uVrms | tt | schematic | 6.5 uVrms | 45 uVrms | met |
| second-stage current ratio to typical (10.4 uA) | 0.5 to 2 | 0.81 to 1.30 | ss 0 C, ff 70 C | schematic | 0.31 | | met |
| second-stage current at 0.45 and 0.55 V (project row, printed) | | 5.3 to 19.0 uA | ss_cold 0.45 V, ff_hot 0.55 V | schematic | | | printed |
| gain-code skew, time on a third tap (project row) | 0 us | 0 us | all | schematic | | | met |
| stored-voltage change across a clip (project row) | at most 2 mV | 3.96 mV | ff_hot | schematic | -1.96 mV | | missed |
| least headroom to a device rating | at least 0 V | -0.276 V (kit cells; +0.030 V on the analog devices at tt) | ff_hot | schematic | | 50 mV | missed |
| largest junction forward bias | at most 25 mV | 428 mV (kit cells; 256 mV on the analog devices at tt) | ff_hot | schematic | | 25 mV | missed |
| THD stretch, typical | at most -60 dB | -57.8 dB | tt | schematic | | | stretch, missed |
| refresh spur stretch | at most -60 dBc | -43.2 dBc at tt | | schematic | | | stretch, missed |
| model THD against transistors | within 3 dB | not built | | | | | pending |
| logic bench, reset test, flow slack and routing | | not built | | | | | pending |

Rows that are not met, and the parts not built yet, stand in
`signoff/pending` with their figures, so the verdict of `signoff/vga.toml` is
`SIGNOFF OPEN`. The drawn core's configuration, `signoff/vga_core.toml`, gave
`SIGNOFF PASS` in the same run.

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

`.ci/run` on a clean clone of commit 34212ad took 41 minutes on 8 cores and
319 CPU-minutes (316.6 user and 2.7 system, from `time bash .ci/run`). This is
over the 30 minutes that CI aims at and over the budget of 200 CPU-minutes,
so on a machine of 2 cores it would not finish within CI's limit of 120
minutes. The kit cells extracted from their layout and the charge tolerance
that the flip-flops still need make every whole-circuit run slower, and the
30 offset samples, the 13 iq2 runs and the start-up runs of 1008 us take most
of the time. The run of commit 87df166, with the same circuits and benches,
was green (`signoff/vga.toml` SIGNOFF OPEN, `signoff/vga_core.toml` SIGNOFF
PASS, exit 0) in 50 minutes and 344 CPU-minutes (341.0 user and 2.6 system),
while other simulations shared the machine.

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

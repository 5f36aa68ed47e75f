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

The figures come from the green run of `.ci/run` on a clean clone of commit
71869fc (65 minutes on 8 cores). Its circuits are those of commit 3a62de9,
and its benches run iq2, offset and the settles before the held AC and noise
runs for fewer refresh periods, so the rows that those benches set moved by
at most 0.13 degrees of phase margin and 0.3% in the other figures. Every
whole-circuit row simulates `vga_core` extracted from its layout (wiring
capacitance), the logic's kit cells extracted from their own layout, and the
other blocks from their schematics with junction areas and estimated wire
loads on the top's nets. The worst value over tt, ss_cold and ff_hot is given
where a row runs at more than one corner. The target column is our own design
target and is no gate.

| row | limit | result | worst corner | source | margin | target | status |
|---|---|---|---|---|---|---|---|
| gain error, typical (`gain_tt`) | at most 0.2 dB | 0.133 dB | tt, 18 dB code | extracted core | 0.067 dB | | met |
| gain error, every corner | at most 0.5 dB | 0.153 dB | ff_hot | extracted core | 0.347 dB | | met |
| start-up from empty storage capacitors | at most 1000 us | 1004 us at every corner, and at ss_cold the fill stalls | all | extracted core | -4 us | 700 us | missed |
| THD, 10 kHz, 18 dB, 0.6 x vdd peak to peak | at most -50 dB | -56.1 dB at tt, -52.6 at ss_cold, -52.3 at ff_hot | ff_hot | extracted core | 2.3 dB | -54 dB | met |
| THD on four mismatch samples at ss_cold (project row) | at most -50 dB | -52.3, -45.9, -53.4 and -50.05 dB | ss_cold, sample 2 | extracted core | -4.1 dB | -54 dB | missed |
| THD with 1.5 mV of input offset (project row) | at most -50 dB | -49.5 dB (plus), -53.5 dB (minus) | ss_cold | extracted core | -0.5 dB | | missed |
| closed-loop bandwidth at 18 dB | at least 200 kHz | 270 kHz | ss_cold | extracted core | 70 kHz | 230 kHz | met |
| phase margin, every code, refresh held | at least 55 deg | 57.2 deg (60.3 at tt, 63.0 at ff_hot) | ss_cold, 0 dB code | extracted core | 2.2 deg | 60 deg | met |
| phase margin, core's configuration | at least 55 deg | 57.2 deg (60.3 at tt, 63.0 at ff_hot) | ss_cold | extracted core | 2.2 deg | 60 deg | met |
| power, typical | at most 30 uW | 10.9 uW | tt | extracted core | 19.1 uW | | met |
| input offset, 3 sigma of 30 samples | within 15 mV | -10.0 to +6.5 mV | tt | extracted core | 5.0 mV | | met |
| input noise 20 Hz to 20 kHz, estimate | at most 50 uVrms | 40.85 uVrms | tt | extracted core | 9.15 uVrms | 45 uVrms | met |
| second-stage current ratio to typical (7.68 uA) | 0.5 to 2 | 0.80 to 1.48 | ss 0 C, ff 70 C | extracted core | 0.30 | | met |
| second-stage current at 0.45 and 0.55 V (project row, printed) | | 4.0 to 15.8 uA | ss_cold 0.45 V, ff_hot 0.55 V | extracted core | | | printed |
| gain-code skew, time on a third tap (project row) | 0 us | 0 us | all | extracted core | | | met |
| stored-voltage change across a clip (project row) | at most 2 mV | 3.20 mV (2.08 at ss_cold, 1.38 at ff_hot) | tt | extracted core | -1.20 mV | | missed |
| least headroom to a device rating | at least 0 V | -0.175 V (ls_op's drive-side switch gate) | ff_hot | extracted core | | 50 mV | missed |
| largest junction forward bias | at most 25 mV | 314 mV (a kit nand2_2; 299 to 310 mV on the analog devices) | ss_cold | extracted core | | 25 mV | missed |
| THD stretch, typical | at most -60 dB | -56.1 dB | tt | extracted core | | | stretch, missed |
| refresh spur stretch | at most -60 dBc | -21.6 dBc (-43.2 on the schematic core) | ss_cold | extracted core | | | stretch, missed |
| model THD against transistors | within 3 dB | not built | | | | | pending |
| logic bench, reset test, flow slack and routing | | not built | | | | | pending |

Rows that are not met, and the parts not built yet, stand in
`signoff/pending` with their figures, so the verdict of `signoff/vga.toml` is
`SIGNOFF OPEN`. The drawn core's configuration, `signoff/vga_core.toml`, gave
`SIGNOFF PASS` in the same run. Extraction cost the most in the refresh spur,
which rose from -43 to -22 dBc. Its causes are the charge of the flying
capacitors' plates to the substrate, which the kit's capacitor model leaves
out of the schematic, and the coupling between the clamped switch gates
(`doc/failures.rst`). A pre-charge of the plates with shields round those
gates took the spur to -31 dBc and THD with offset to -52.3 dB, but two of the
four mismatch samples then railed, so it is not in the circuit. The same notes
show why start-up misses. The gate-side switch of each level shift sees its
source well above its body, so it loses its drive as the storage fills, and
at ss_cold the stored voltages stall short of their replicas.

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

`.ci/run` on a clean clone of commit 71869fc, with every row on the extracted
core, was green (`signoff/vga.toml` SIGNOFF OPEN, `signoff/vga_core.toml`
SIGNOFF PASS, exit 0) in 65 minutes on 8 cores and 430 CPU-minutes (427.2
user and 2.8 system, from `time bash .ci/run`). This is over the 30 minutes
that CI aims at and over the budget of 200 CPU-minutes, so on a machine of 2
cores it would not finish within CI's limit of 120 minutes. The run of commit
6ee0185, with the same circuits and the longer iq2, offset and settle runs,
took 63 minutes and 407 CPU-minutes, so the shorter runs, which cut their
benches' iterations by a fifth to a third in single runs, did not show in the
total of a run on a loaded machine. About nine in ten of a run's time points
fall at the four clock edges of each refresh period, where the flip-flops and
the refresh switches change state, so a run's cost follows the number of
refresh periods it simulates. The extracted core costs about 1.6 times the
CPU time of the schematic core in every whole-circuit run. Later commits
change documents only.

## Layout

`layout/vga_core.py` draws the core from its schematic's sizes with Magic's
device generators and KLayout's Python module: the op-amp, its six level
shifts, each below-ground shift in its own isolated p-well over deep n-well,
and the two 20 pF input arrays interleaved in columns inside a ring of
dummies. `signoff/vga_core.toml` checks it with the kit's KLayout deck and
Magic (DRC), matches it against the schematic (LVS), extracts its
capacitance and holds the phase margin on the extracted core. In the CI run
of commit 3a62de9 it passed DRC in both tools, matched 370 devices and 21
ports and extracted 10,922 fF of wiring over 420,150 um2. In the green run of
commit 71869fc, on the same layout, it passed DRC and LVS again and held the
phase margin at 60.3 deg (tt), 57.2 deg (ss_cold) and 63.0 deg (ff_hot) at the
worst code, against the 55 deg limit and our 60 deg target. The same extracted core
stands in every row of `signoff/vga.toml`. The core is larger than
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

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

RESULTS

## Using it

The project needs these tools on the machine: ngspice 45, Yosys with
`read_slang`, Python 3 with NumPy, the SKY130 kit under `$PDK_ROOT`, and
`signoff`, the project's sign-off command. `signoff` judges every figure
against the specification's locked limits. Its last line is the verdict, and
only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that
failed is on the pending list in `signoff/pending`.

Two commands do all the set-up on a fresh machine:

| command | what it does |
|---|---|
| `make main` | synthesises the logic, then runs the whole amplifier at typical and prints its gain at each code and its THD at 18 dB |
| `make test` | the measurement tests, then `signoff run signoff/vga.toml` at every corner; CI runs this through `.ci/run` |

While designing, one bench at one corner is `signoff sim signoff/vga.toml BENCH --corner tt`.
After a change to the op-amp or a level shift, `make preset` rewrites the
storage voltages that the benches start from.

## Files

| folder | contents |
|---|---|
| `cells/` | one SPICE subcircuit a block; `vga.spice` is the top, included by the benches |
| `rtl/` | `vga_ctrl.sv`, its Yosys script and the generator of its transistor netlist |
| `benches/` | ngspice decks and the command benches, with their measurement scripts |
| `measure/` | measurement code (spectra, Tian loop gain, device stress, noise sums), tested in `tests/` |
| `signoff/` | the configuration, the locked limits and the pending list |
| `doc/` | datasheet, design review and design failures |

# PlesioWake

PlesioWake is an always-on 13.56 MHz on-off-keyed wake-up receiver for a body-worn patch, drawn as
transistor-level IP in SKY130. It turns a 20 mV peak carrier at RFIN into a logic-level data stream on
DOUT and draws about 2.3 uA from a 1.62 to 1.98 V supply between 0 and 70 C. A trimmed threshold, not
the noise, sets its sensitivity. Every bias current comes from a wide-swing cascode mirror whose cascode
gates are held by separate bias stacks, so the currents stay flat over supply and output voltage.

```
 RFIN --> pw_det ---- vdet ----> pw_ota ---- bb ----> pw_comp ----> DOUT
          square-law  vbase ---> 30 dB, HP           hysteresis
          followers   vthb ------------------------> TH DAC <------ TH[2:0]
             ^ hold              ^ holdo  ^ GAIN[1:0]   |
             |                   |                      bb
          pw_bias: beta-multiplier reference,           v
          start-up, hold and holdo, N and P          pw_buf ------> TESTOUT
          cascode stacks, mirror array  ==> bias     unity gain <-- TEST
          currents on one wire each
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | analog in | carrier from the antenna tank, coupled on chip by a MIM capacitor |
| DOUT | digital out | high while a carrier is present, drives up to 0.1 pF |
| TH[2:0] | digital in | threshold code, nominal 010 |
| GAIN[1:0] | digital in | gain code, nominal 10 |
| TEST | digital in | high powers the test buffer and drives `bb` onto TESTOUT |
| TESTOUT | analog out | buffered `bb` into up to 20 pF, high impedance with TEST low |

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire
loads), simulated in ngspice by `signoff run signoff/plesiowake.toml` in the CI run of 2026-12-25 on
the commit that holds this README. Nothing is drawn or extracted yet. The worst corner is given where a
row holds at every corner.

RESULTS_TABLE

The verdict of that run is SIGNOFF OPEN. Only SIGNOFF PASS is signed off, and the receiver is not
signed off yet. What is still open stands in `signoff/pending`, which CI prints: the behavioural model
and its agreement row, the drawn and extracted pw_bias, the three planted faults, the transient
movement of `vbase` at trim code edges, and the missed stretch row at 10 mV.

## Build and test

The test command is `make check`. It types out the schematics and compares them with the committed
ones, netlists every cell with xschem, runs the Python tests, runs `signoff run` on every configuration
in `signoff/` and prints `signoff/pending`. `.ci/run` installs the Python packages and runs it, in about
20 minutes on two cores.

The project needs these tools of the machine image:

- `signoff`, the sign-off command. It runs the benches at each corner, holds every figure to its row and
  compares the locked limits. Its last line is the verdict.
- ngspice 45 and xschem, with the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Python 3.11 with NumPy, Matplotlib and pytest.

Other targets:

| Target | What it does |
|---|---|
| `make all` | netlists in `build/` and the probed top level for the benches |
| `make test` | the Python tests |
| `make demo` | the whole receiver at tt and `doc/chain_tt.png` |
| `make plots` | the datasheet plots in `doc/` |
| `signoff sim signoff/plesiowake.toml BENCH --corner tt` | one bench at one corner, while working |

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the scripts that type them out, and the top level `plesiowake.spice` |
| `benches/` | one ngspice deck per bench |
| `plesiowake/` | measurements (waves, chain, spectra, post), the probed top level and plots |
| `signoff/` | `plesiowake.toml`, the locked limits copy and `pending` |
| `tests/` | pytest for the measurements |
| `doc/` | datasheet, design review, design failure notes and plots |

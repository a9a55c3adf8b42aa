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

## Results

Every figure below is from the schematic (xschem netlists with junction areas and estimated wire
loads), simulated in ngspice by `signoff run signoff/plesiowake.toml` inside `.ci/run` on a clean clone
of commit 772375b on 2026-12-25 ("CI 772375b" below). Nothing is drawn or extracted yet. Each row is
measured at the four corners unless it names one, and the worst corner is given.

Rows of the specification:

| Row | Figure | Limit | Result | Worst corner | Source |
|---|---|---|---|---|---|
| decode_typical | bit errors, 0xCA71 at 20 kb/s, 20 mV peak, tt | 0 | 0 | tt | CI 772375b, schematic |
| quiet_typical | DOUT edges in 200 us with no carrier, tt | 0 | 0 | tt | CI 772375b, schematic |
| decode | bit errors, every corner | 0 | 0 | all four | CI 772375b, schematic |
| quiet | DOUT edges with no carrier, every corner | 0 | 0 | all four | CI 772375b, schematic |
| supply_current | supply current, TEST low (uA) | at most 4 | 2.33 | tt | CI 772375b, schematic |
| noise | bb noise 1 to 20 kHz referred to the detector (uV rms) | at most 50 | 42.5 | ss_hot | CI 772375b, schematic |
| bias_supply | bias current change over 1.62 to 1.98 V (%) | at most 2 | 0.12 | ss_cold | CI 772375b, schematic |
| bias_startup | bias settling within 2 % after a 10 us ramp (us) | at most 50 | 38.9 | ss_hot | CI 772375b, schematic |
| comp_offset | comparator offset sigma, 30 samples (mV) | at most 4 | 1.74 | tt | signoff sim of c3f097d, schematic |
| buffer_gain | test buffer gain error into 20 pF (%) | at most 2 | 0.20 | ff_hot | CI 772375b, schematic |
| ota_stability | amplifier loop phase margin (deg) | at least 45 | 105.7 | tt | CI 772375b, schematic |
| buffer_stability | buffer loop phase margin (deg) | at least 45 | 56.9 | ff_hot | CI 772375b, schematic |
| model_agreement | model against transistors on bb amplitude (%) | at most 10 | not built | pending | - |
| decode_10mv (stretch) | bit errors at 10 mV peak, TH 000 | 0 | 8, missed | all four | CI 772375b, schematic |
| quiet_10mv (stretch) | DOUT edges with no carrier, TH 000 | 0 | 0 | all four | CI 772375b, schematic |

Our own rows, from the design review:

| Row | Figure | Limit | Result | Worst corner | Source |
|---|---|---|---|---|---|
| trim_vbase | vbase movement while TH and GAIN step (mV) | at most 0.1 | 0.092 | ff_hot | CI 772375b, schematic |
| trim_quiet | DOUT edges while TH and GAIN step | 0 | 0 | all four | CI 772375b, schematic |
| bb_offset | bb - vbase at the operating point (mV) | within 1 | 0.057 | ff_hot | CI 772375b, schematic |
| tail_headroom | least tail cascode V_DS during the pattern (mV) | at least 94 | 249 | ss_cold | CI 772375b, schematic |
| ota_gain_low, ota_gain_high | amplifier closed-loop gain at 5 kHz (dB) | 29.5 to 30.5 | 30.19 to 30.23 | ss_hot, tt | CI 772375b, schematic |
| ota_highpass | amplifier high-pass corner (Hz) | at most 50 | 2.48 | ff_hot | CI 772375b, schematic |
| comp_hysteresis | hysteresis, mean less three sigma, 30 samples (mV) | at least 0 | 2.64 | tt | signoff sim of c3f097d, schematic |
| comp_fall_margin | falling trip above vbase, mean less three sigma, 30 samples (mV) | at least 1 | 7.79 | tt | signoff sim of c3f097d, schematic |
| th_fall_margin | falling trip above vbase at every TH code (mV) | at least 1 | 4.45 | ff_hot | signoff sim of c3f097d (tt, ss_cold, ff_hot), schematic |
| th_hysteresis | rising less falling trip at every TH code (mV) | at least 2 | 2.84 | ss_cold | signoff sim of c3f097d (tt, ss_cold, ff_hot), schematic |
| powerup_offset | bb - vbase 130 to 150 us after power-up (mV) | within 3 | 0.72 | ss_cold | CI 772375b, schematic |
| powerup_quiet | starts (10 us ramp, off state, 1 ms ramp) with DOUT high anywhere | 0 | 1, missed | ff_hot | signoff sim of c3f097d (tt, ss_cold, ff_hot), schematic |
| decode_settled | bit errors from the settled baseline of a repeated pattern | 0 | 0 | all four | CI 772375b, schematic |

The noise figure is a `.noise` estimate at the operating point. It lacks the thermal noise of the
kit's poly resistors, whose models make almost none in ngspice (see the datasheet). The verdict of that run is
SIGNOFF OPEN. Only SIGNOFF PASS is signed off, and the receiver is not
signed off yet. What is still open stands in `signoff/pending`, which CI prints: the behavioural model
and its agreement row, the drawn and extracted pw_bias, the three planted faults, the missed
stretch row at 10 mV as CI last judged it, and DOUT high after the 1 ms supply ramp at ff_hot
(powerup_quiet).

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

## Build and test

The test command is `make check`. It types out the schematics and compares them with the committed
ones, netlists every cell with xschem, runs the Python tests, runs `signoff run` on every configuration
in `signoff/` and prints `signoff/pending`. `.ci/run` installs the Python packages and runs it, in about
7 minutes on two cores.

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

# PlesioWake

PlesioWake is an always-on 13.56 MHz on-off-keyed wake-up receiver for a body-worn patch, drawn as
transistor-level IP in SKY130. It turns a 20 mV peak carrier at RFIN into a logic-level data stream on
DOUT and draws about 2.4 uA from a 1.62 to 1.98 V supply between 0 and 70 C. A trimmed threshold sets
its sensitivity; decisions and false wakes against noise are not yet held by any row (see
`signoff/pending`). Every bias current comes from a wide-swing cascode mirror whose cascode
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

## Quick start

With the machine's tools in place (see Build and test), from a clone:

| Command | What it does | Time on eight cores |
|---|---|---|
| `make demo` | the whole receiver at tt with the 0xCA71 pattern, and `doc/chain_tt.png` | 10 to 26 minutes, by machine |
| `make test` | the Python tests of the measurements and the model | under a minute |
| `make check` | the test command of CI: builds, tests, `signoff run` on every configuration, prints `signoff/pending` | 25 to 90 minutes, by machine |
| `signoff sim signoff/plesiowake.toml model --corner tt` | the behavioural model fitted at tt, beside a short run of the whole receiver | about 3 minutes |
| `make records` | the model's long records and their plots (see `doc/records.rst`) | see there |

Only SIGNOFF PASS, the last line of `signoff run`, is signed off.

## Results

Every figure below comes from the CI run of commit 831c63f: `bash .ci/run` on a clean clone with an
empty HOME, which ended with exit status 0 after 98 minutes on eight cores and 626 CPU-minutes of user
time, with other simulations sharing the machine for its first 40 minutes. pw_bias is drawn by `layout/pw_bias.tcl` and extracted (capacitance only), and the other blocks
are schematics with estimated wire loads between blocks. The model rows come from the behavioural model
fitted in the same run. Each row holds at the four corners unless it names one, and the worst corner is
given.

Both configurations ended SIGNOFF PASS on 831c63f: `signoff/plesiowake.toml` (55 rows and two planted
faults) and `signoff/pw_bias.toml` (DRC, LVS, extraction, its supply row and the layout fault). Only
SIGNOFF PASS is signed off. `signoff/pending` lists what no row covers yet: recovery from a strong
carrier, decisions and false wakes against noise and the start-up rows under mismatch, and it names
CI's CPU time, which is far over its budget (see Build and test).

Rows of the specification:

| Row | Figure | Limit | Result | Worst corner |
|---|---|---|---|---|
| decode_typical | bit errors, 0xCA71 at 20 kb/s, 20 mV peak, tt | 0 | 0 | tt |
| quiet_typical | DOUT edges in 200 us with no carrier, tt | 0 | 0 | tt |
| decode | bit errors, every corner | 0 | 0 | all four |
| quiet | DOUT edges with no carrier, every corner | 0 | 0 | all four |
| supply_current | supply current, TEST low (uA) | at most 4 | 2.65 | tt |
| noise | bb noise 1 to 20 kHz referred to the detector (uV rms) | at most 50 | 38.5 | ss_hot |
| bias_supply | bias current change over 1.62 to 1.98 V, extracted (%) | at most 2 | 0.213 | ff_hot |
| bias_startup | bias settling within 2 % after a 10 us ramp (us) | at most 50 | 34.0 to 45.0 | ss_hot |
| comp_offset | comparator offset sigma at its input, 30 samples at tt (mV) | at most 4 | 1.71 | tt |
| buffer_gain | test buffer gain error into 20 pF (%) | at most 2 | 0.046 | ss_hot |
| ota_stability | amplifier loop phase margin (deg) | at least 45 | 101.4 | ff_hot |
| buffer_stability | buffer loop phase margin (deg) | at least 45 | 55.7 | ff_hot |
| model_agreement | model against transistors on bb amplitude, 20 mV at 13.56 MHz (%) | at most 10 | 1.03 to 2.69 | ss_cold |
| decode_10mv (stretch) | bit errors at 10 mV peak, TH 000 | 0 | 0 without noise; missed with noise (model) | all four |
| quiet_10mv (stretch) | DOUT edges with no carrier, TH 000 | 0 | 0 without noise; missed with noise (model) | all four |

Our own rows:

| Row | Figure | Limit | Result | Worst corner |
|---|---|---|---|---|
| eye, eye_margin | window of sampling instants that reads every bit from idle; 37.5 us instant inside it (us) | at least 30; at least 5 | 32.1 to 40.8; 12.5 | ss_cold |
| decode_settled, eye_margin_settled | bit errors and margin from the settled baseline (decision bench) | 0; at least 5 us | 0; 12.5 | all four |
| eye_settled | eye from the settled baseline (decision bench, us) | at least 30 | 34.1 to 38.0 | ss_hot |
| decision_mismatch_idle | bit errors from idle, 30 mismatch samples, 1.356 MHz carrier | 0 | 0 in every sample | ss_cold |
| decision_mismatch_settled | bit errors from the settled baseline, 30 samples | 0 | 0 in every sample | ff_hot |
| th_fall_margin, th_hysteresis | falling trip above the rest and hysteresis at the DOUT edge, every TH code (mV) | at least 1; at least 2 | 4.10; 2.41 | ss_cold, ff_hot |
| th_kick, comp_kick | bb moved by the comparator's own switching (mV) | at most 1.5 | 1.36; 1.08 | ff_hot, tt |
| falling_trip_ramp, falling_trip_drift | DOUT edges from DOUT high while the amplifier takes bb down through the falling trip at about 21 and 0.3 to 0.4 uV/us (the slow run in steps of at most 0.1 us) | exactly 1 | 1 | all four |
| comp_hysteresis, comp_fall_margin | 30 samples at tt, mean less three sigma (mV) | at least 0; at least 1 | 2.15; 3.54 | tt |
| test_quiet, test_rise_bias, test_fall_bias | DOUT edges; bias back within 2 % after a TEST edge (us) | 0; at most 10 | 0; 6.22 | ss_cold |
| test_rise_bb, test_fall_bb | bb back within 1 mV after a TEST edge (us) | at most 100 | 2.24 | ss_cold |
| trim_vbase, trim_quiet | vbase movement and DOUT edges while TH and GAIN step | at most 0.1 mV; 0 | 0.088; 0 | ff_hot |
| bb_offset | bb - vbase at the operating point (mV) | within 1 | 0.056 | ff_hot |
| tail_headroom | least tail cascode V_DS during the pattern (mV) | at least 94 | 293 | ss_cold |
| ota_gain_low, ota_gain_high, ota_highpass | amplifier gain at 5 kHz (dB), high-pass corner (Hz) | 29.5 to 30.5; at most 50 | 30.20 to 30.24; 2.52 | ss_cold, ff_hot |
| powerup_offset | bb - vbase after power-up (mV) | within 3 | -0.94 | ff_hot |
| powerup_quiet | starts with DOUT high, whole record of three starts | 0 | 0 | all four |
| powerup_decode | bit errors, 0xCA71 at 20 mV from 200 us after a 10 us ramp | 0 | 0 | all four |
| release_gates, start_gates, start_vbase | detector gates from their operating point at the `hold` fall and at 205 us, `vbase` at 205 us (mV) | within 5 | -2.11; -1.98; -1.63 | ss_cold |
| hold_single, holdo_single | falls of `hold` and `holdo` in the start | exactly 1 | 1 | all four |
| rest_bias, rest_resistance | comparator rest diode current (nA), rest device resistance (GOhm) | 0.425 to 1.7; 10 to 40 | 0.67 to 1.14; 15.9 to 26.8 | ss_cold, ff_hot |
| model_decode, model_decode_noise | the model's bit errors in the chain's pattern at 20 mV, without and with its noise record | 0 | 0 | all four |
| model_detector_fit | the model's detector law against the detector at 10, 20, 30 mV (%) | at most 5 | 0.89 | ss_cold |
| model_gain_low, model_gain_high | the model's amplifier gain (dB) | 29.5 to 30.5 | 30.20 to 30.24 | ss_cold, ff_hot |

Beside the decode rows the model reads the same pattern with no error at every corner; its eye from
idle is 35.5 to 42.1 us against the transistors' 32.1 to 40.8 us (see the datasheet). Under mismatch
the decisions hold, and the eye narrows to 27.9 us from idle at ss_cold and 33.0 us from the settled
baseline at ff_hot in the worst of the 30 samples (CI run of 76c4eaa; later CI runs printed bit
errors only), so the eye rows are held without mismatch only. The
planted start-up fault (`tests/faults/startup_kick.patch`) is caught by `bias_startup`, and the
feedback fault (`tests/faults/feedback_plate.patch`, a feedback unit on the wrong plate, 26.7 dB) by
`ota_gain_low`, the row on the model's gain figure from the short loop bench. The noise figure is a
`.noise` estimate at the operating point, and the kit's poly resistors make almost no thermal noise in
ngspice (see the datasheet).

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| RFIN | analog in | carrier from the antenna tank, coupled on chip by a MIM capacitor |
| DOUT | digital out | high while a carrier is present, drives up to 0.1 pF |
| TH[2:0] | digital in | threshold code, nominal 001 |
| GAIN[1:0] | digital in | gain code, nominal 10 |
| TEST | digital in | high powers the test buffer and drives `bb` onto TESTOUT |
| TESTOUT | analog out | buffered `bb` into up to 20 pF, high impedance with TEST low |

## Build and test

The test command is `make check`. It types out the schematics and compares them with the committed
ones, netlists every cell with xschem, runs the Python tests, runs `signoff run` on every configuration
in `signoff/` and prints `signoff/pending`. `.ci/run` installs the Python packages and runs it. The
whole of `.ci/run` took 23.3 to 24.5 minutes on eight cores and 176 to 185 CPU-minutes (76c4eaa, fb5f4d7), most of it in the
eight chain runs at 13.56 MHz and in the 64 runs of the decision bench. On the slower machine of the
power-up change it took 67 minutes and 512 CPU-minutes (39ece97), 89 minutes and 669 CPU-minutes
(0b320a9, partly beside other simulations), 55 minutes and 410 CPU-minutes (f3cb997) and 98 minutes and
626 CPU-minutes (831c63f, its first 40 minutes beside other simulations), where one chain run alone takes
32 to 37 CPU-minutes, so the configuration doubles every time-out (`patience = 2`). That is two to more than
three times the 200 CPU-minutes that CI should take, and a machine with two cores would need
more than three hours; bringing it down is still open.

`make crossings` runs each block's shortest bench at the crossings of the specification's ranges,
outside CI. Its results are in `doc/crossings.rst`.

`make records` runs the behavioural model for long records outside CI (sensitivity and false wakes at
every threshold code, the settled baseline of a repeated pattern, recovery from a 1 V carrier) with the
transistor block runs behind them. Its results are in `doc/records.rst`.

The project needs these tools of the machine image:

- `signoff`, the sign-off command. It runs the benches at each corner, holds every figure to its row and
  compares the locked limits. Its last line is the verdict.
- ngspice 45 and xschem, with the SKY130 PDK (sky130A) under `$PDK_ROOT`.
- Magic, Netgen and KLayout for the drawn pw_bias (`make all` draws it).
- Python 3.11 with NumPy, SciPy, Matplotlib and pytest (`.ci/run` installs them).

Other targets:

| Target | What it does |
|---|---|
| `make all` | netlists in `build/` and the probed top level for the benches |
| `make test` | the Python tests |
| `make demo` | the whole receiver at tt and `doc/chain_tt.png` |
| `make plots` | the datasheet plots in `doc/` |
| `make records` | the model's long records and their plots in `doc/` |
| `signoff sim signoff/plesiowake.toml BENCH --corner tt` | one bench at one corner, while working |

## Files

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics, the scripts that type them out, and the top level `plesiowake.spice` |
| `benches/` | one ngspice deck per bench, and the block decks of the model bench (`model_*.sp`) |
| `plesiowake/` | measurements (waves, chain, spectra, post), the behavioural model (`model.py`) and its bench (`model_bench.py`), the probed top level and plots |
| `signoff/` | `plesiowake.toml`, the locked limits copy and `pending` |
| `tests/` | pytest for the measurements and the model, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, design failure notes and plots |

# rudder-sigma

rudder-sigma is a continuous-time delta-sigma modulator IP for the receive-power and laser-bias monitor channel of optical transceivers. It converts a ±0.9 V differential input in a 50 kHz band at a 3.2 MHz clock (OSR 32) into an eight-level thermometer code, and trims its own integrator RC time constants at every power-up. It is built on SKY130 1.8 V devices for 1.7 to 1.9 V and −40 to 85 °C.

The loop is third order with noise coupling. Two active-RC integrators with a resonator form a second-order feed-forward loop, and a switched-capacitor adder re-injects the previous cycle's quantization error, which adds a zero at DC. A flash of seven auto-zeroed comparators drives a seven-element NRZ resistor DAC. Calibration logic in SystemVerilog searches the integrator capacitor banks at start-up and runs in ngspice through Verilator and d_cosim.

```
                 Rin                 R2
 VINP/VINN ──────/\/──┬──[int1]──┬───/\/───[int2]──┬─────────┐
                      │          │                 │         │
                      ├────/\/───┼─────────────────┘ Rg      │
 DAC 7 x 280k ────────┘          │   (resonator)             │
     ▲                           └──────►[SC adder + E·z⁻¹]◄──┘
     │                                          │
     │                               [ladder + 7 comparators]
     └──────────────── T[6:0] ──────────────────┴──► cal logic (SV, d_cosim) ──► TRIM[5:0] to both banks
```

The input resistors are 38.0 kΩ rather than the specification's 40 kΩ. The resonator takes 5.2% of the input current at DC, and the smaller resistors restore a DC gain of exactly one with the full scale kept at ±0.9 V.

## 1. Results

The figures below come from the `signoff run` of `.ci/run` on a fresh clone of this landing (2026-12-22), on the schematic with estimated wire loads unless the line says model. No layout is drawn yet, so no figure is extracted. The run ends in SIGNOFF OPEN: every miss stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| sine_sndr, whole circuit | ≥ 78 dB | 25.2 | | | | open |
| dc_transfer, whole circuit | ≤ 2 % FS | 0.18 | not finished in 60 min | 0.13 | not finished in 60 min | open |
| cal_cycles, whole circuit | ≤ 100 | 60.1 | not finished in 60 min | 60.1 | not finished in 60 min | open |
| power, whole circuit | ≤ 1.2 mW | 0.846 | | | | met |
| rc1_trim, 5 samples | ±5 % | 0.28 to 1.41 | 4.33 to 7.36 | 4.09 to 8.81 | −1.85 to 1.31 | open |
| rc2_trim, 5 samples | ±5 % | −0.17 to 1.09 | 3.31 to 6.39 | 1.99 to 6.83 | −0.70 to 2.78 | open |
| int1_noise | ≤ 20 µV | 13.4 | 12.4 | 15.7 | 11.1 | met on the schematic |
| ota1_ugb | ≥ 8 MHz | 11.8 | 12.5 | 9.7 | 15.0 | met on the schematic |
| ota1_gain | ≥ 50 dB | 66.8 | 68.0 | 66.8 | 66.7 | met on the schematic |
| pm_int1_dm, pm_int1_cm | ≥ 55° | 100.3, 79.9 | 108.6, 94.4 | 106.8, 84.5 | 96.4, 76.1 | met |
| pm_int2_dm, pm_int2_cm | ≥ 55° | 80.8, 66.2 | 94.0, 79.9 | 84.6, 69.8 | 77.5, 63.4 | met |
| pm_adder_dm, pm_adder_cm | ≥ 55° | 92.9, 88.8 | 107.7, 92.8 | 99.3, 90.9 | 89.3, 87.6 | met |
| int1_offset (stretch), 30 samples | σ ≤ 2 mV | 1.43 | | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 241.9, 0.116, 0 | | | | met |
| quantizer_threshold (own row, R1) | ≤ 0.1 unit | | 0.019 | | 0.045 (rerun alone, see below) | met |
| sndr, sndr_typical, model_agreement | | model not built | | | | open |

The whole circuit takes 5.4 s of CPU a clock cycle at tt and 3.7 s at ss_cold in ngspice on one thread (the cpu bench, 20 cycles after reset release, in the same run, where up to eight simulations shared the machine, so the figures carry that load). The sine run is about 1,130 cycles and the top runs about 540, so a whole CI run takes about 90 minutes on eight cores (this landing's run), well over the 30-minute aim. The long top runs at ss_cold and ff_cold do not finish within their 60-minute limit there.

The quantizer ramp at ff_cold did not finish within its first 20-minute limit in that CI run. It was rerun alone at ff_cold with `signoff sim` (17 minutes, 0.045 unit) and its limit is now 45 minutes.

The calibration loads code 20 of 62 at tt, 5 to 7 at ss_cold, 0 to 3 at ss_hot and 52 to 56 at ff_cold (trim bench). At the slow corners it leaves both integrators 2 to 9% slow, and ss_hot reaches the bank's lowest code, so the trim rows are open.

The spectrum of that sine run is plotted below (`benches/plot_spectrum.py` on the run's record). The loop converts DC inputs to within 0.18% FS, but with the −6 dBFS tone it swings to the outer levels and the in-band noise floor is high, so sine_sndr is far from its limit and open.

![Spectrum of the whole-circuit sine run at tt](doc/sine_spectrum.png)

## 2. Use

The required tools are ngspice 45, Verilator, the SKY130 PDK under `PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job sets up the Python environment, builds the calibration logic, runs the whole circuit converting a −6 dBFS sine at the typical corner and plots its spectrum to `doc/sine_spectrum.png`:

    make sine

The tests run pytest and then `signoff run` on each configuration in `signoff/`:

    make test

`.ci/run` installs the system packages, builds from source and runs `make test`, then prints `signoff/pending`.

## 3. Layout of the repository

The folders follow the views, as listed in the following table.

| Folder | Contents |
|---|---|
| ip/ | one SPICE subcircuit a block; quantizer and rudder_sigma are the upper levels |
| rtl/ | calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and the scripts that command benches run |
| model/ | loop model, FFT and SNDR code |
| signoff/ | configuration, the copy of the locked limits, open items |
| tests/ | pytest cases; cases/ holds inputs written here |
| doc/ | design review table, failure notes, plots |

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

RESULTS-TABLE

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

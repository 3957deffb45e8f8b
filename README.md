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

The figures below come from a `.ci/run` on a fresh clone of this landing's circuit, started on 2026-12-22 at 00:05 UTC, on the schematic with estimated wire loads unless the line says model. No layout is drawn yet, so no figure is extracted. That run gave the sine bench 110 minutes and the top benches 100 minutes; the landed configuration gives them 80 and 75 minutes (section 1.1). Every miss stands in `signoff/pending` with its reason, so a run ends in SIGNOFF OPEN.

A second `.ci/run` on a fresh clone, started on 2026-12-23 at 07:07 UTC with the landed limits (80 and 75 minutes) and the same circuit, ended in SIGNOFF OPEN after 95 minutes and gave the same figures at tt, ss_cold and ss_hot, except the CPU time a cycle (6.4 s at tt and 5.1 s at ss_cold); its sine run and top run at ff_cold timed out, as the pending list says.

The following table lists each row with its figure at each corner.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| sine_sndr, whole circuit | ≥ 78 dB | 84.99 (107 min run) | | | | open in CI (run time) |
| dc_transfer, whole circuit | ≤ 2 % FS | 0.22 | 0.40 | 0.40 | not finished in 100 min | open |
| model_agreement, model against whole circuit | ≤ 1 % FS | 0.22 | 0.45 | 0.45 (see below) | not finished in 100 min | open |
| cal_cycles, whole circuit | ≤ 100 | 60.1 | 60.1 | 60.1 | not finished in 100 min | open |
| power, whole circuit | ≤ 1.2 mW | 0.850 | | | | met |
| rc1_trim, 5 samples | ±5 % | −0.50 to −0.37 | −0.33 to −0.19 | −1.60 to 0.21 | −0.64 to 0.36 | met |
| rc2_trim, 5 samples | ±5 % | −0.30 to −0.23 | −0.70 to −0.64 | −3.06 to −1.26 | 1.09 to 2.06 | met |
| sndr, model, 5 samples | ≥ 78 dB | 83.55 to 84.06 | 83.82 to 84.67 | 82.55 to 83.90 | 83.48 to 85.08 | met |
| sndr_typical (stretch), model | ≥ 82 dB | 83.55 | | | | met |
| int1_noise | ≤ 20 µV | 13.4 | 12.4 | 15.7 | 11.1 | met on the schematic |
| ota1_ugb | ≥ 8 MHz | 11.8 | 12.5 | 9.7 | 15.0 | met on the schematic |
| ota1_gain | ≥ 50 dB | 66.8 | 68.0 | 66.8 | 66.7 | met on the schematic |
| pm_int1_dm, pm_int1_cm | ≥ 55° | 100.1, 79.6 | 102.5, 93.9 | 104.8, 84.1 | 96.1, 75.9 | met |
| pm_int2_dm, pm_int2_cm | ≥ 55° | 78.7, 64.5 | 91.9, 78.4 | 82.5, 68.2 | 75.4, 61.7 | met |
| pm_adder_dm, pm_adder_cm | ≥ 55° | 92.9, 88.8 | 107.7, 92.8 | 99.3, 90.9 | 89.3, 87.6 | met |
| int1_offset (stretch), 30 samples | σ ≤ 2 mV | 1.43 | | | | met |
| logic_bench, logic_reset | 0 | 0, 0 | | | | met |
| flow_setup, flow_hold, flow_route | ≥ 0 ns, ≥ 0 ns, 0 | 241.9, 0.116, 0 | | | | met |
| quantizer_threshold (own row) | ≤ 0.1 unit | | 0.032 | | 0.045 | met |

The model bench runs the loop model with the block values that short simulations give at each corner and mismatch sample (DAC element currents, line RC, both time constants over the bank and the code the calibration would load, OTA1's bandwidth, int1's noise and the block limits). Its out-of-band gain is 2.23 to 2.38 over the corners, and the −3 dBFS runs from reset and from the calibration release state stay bounded, with the adder at its output limit (about 25 units) for a few periods at the slow corners. It leaves out comparator offsets, int2's lag, adder settling and every noise source but int1's front end and the 20 ps of clock jitter.

In that run the model agreement at ss_hot read 27.7 % FS, because the post script then took the drawn capacitors at the loaded code, which put int1 at 0.7 of nominal. The script now scales both integrators to the corner that the code implies, and run again on the same records it reads 0.45 % at ss_hot and ss_cold and 0.22 % at tt.

The calibration loads code 25 at tt, 9 at ss_cold, 4 to 5 at ss_hot and 56 to 57 at ff_cold (trim bench), clear of both ends of the bank (0 to 62). In its first trial at ff_cold the adder reaches 0.32 V per side and int1 0.463 V per side, above the plan's 0.25 V and 0.45 V, which stands open.

### 1.1 Run time

The whole circuit takes 6.1 s of CPU a clock cycle at tt and 5.5 s at ss_cold in ngspice on one thread (the cpu bench, 20 cycles after reset release, with eight simulations sharing the machine). The top runs (544 cycles) took 54 to 61 minutes at tt, ss_cold and ss_hot and did not finish in 100 minutes at ff_cold, and the sine run (1,126 cycles) took 107 minutes. The planted faults run after the benches, and a CI run must end within two hours, so the landed limits are 80 minutes for the sine run and 75 minutes for the top runs. The sine row, met at 84.99 dB in that run, and the top run at ff_cold therefore stand open in CI until the circuit simulates faster.

Looser simulator settings and a lighter clock generator were tried on the first 20 cycles after reset release (`signoff sim` runs on 2026-12-23). The charge tolerance that cuts that run's Newton iterations by 29 % (24,773 to 17,684) lowers the sine figure to 79.87 dB (chgtol 1e-13; 55.64 dB at 1e-12, against 84.99 dB with the defaults). In a measurement deck driven by ideal clock phases, the whole circuit still needs 22,548 iterations in those 20 cycles, so the comparators, the DAC and the adder's switches set the time step as much as the clock generator does, and at ff_cold the whole circuit needs 2.3 times the iterations of tt. The failure notes on run time give the runs. On this machine, then, the sine row and the top rows at ff_cold cannot be signed off inside a two-hour CI run at the accuracy that those rows need.

### 1.2 Sine run

The sine run of that `.ci/run` read 84.99 dB at tt with code 26 loaded. Before the retiming latches were added to the comparators, a standalone `signoff sim` run of the sine bench read 77.62 dB, with an in-band floor from DAC edges that followed each comparator's settling time (0.36 ns rms). The failure notes on the sine run's clock and on the comparators' settling time give the runs. The spectrum of the 84.99 dB run is plotted below (`benches/plot_spectrum.py` on its record).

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

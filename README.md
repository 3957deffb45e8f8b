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

The figures below come from `signoff sim` runs of single benches on 2026-12-23 and from a clean-clone `.ci/run` of this circuit started on 2026-12-23 at 19:21 UTC, on the schematic except int1, which is read from its drawn and extracted layout (section 1.2) wherever the line says so. That run's spec check passed 31 of 34 items and failed sine_sndr (72.07 dB), model_agreement (2.009 % FS at ss_hot) and device_evals_tt (0.623 million), model_agreement was not on the pending list yet, so that run was stopped after its spec check. A second clean-clone `.ci/run`, started at 19:57 UTC with the row listed, gave the same figures and ended in SIGNOFF OPEN after 36 minutes on this host, with both planted faults of the main configuration and the layout fault of signoff/int1.toml caught (int1: SIGNOFF PASS). Every miss stands in `signoff/pending` with its reason, and the report of a run, build/signoff/rudder_sigma/report.json, holds every row at every corner.

The following table lists the rows that changed with the leaner comparator, the drawn int1 and the adder's start-up.

| Row | Limit | Figure | Run |
|---|---|---|---|
| sine_sndr, whole circuit | ≥ 78 dB | 72.07 at tt, missed | clean-clone CI run |
| model_agreement, whole circuit | ≤ 1 % FS | 2.009 at ss_hot, missed, 0.223 at tt, with the model from the block simulations | top bench |
| sndr, sndr_typical (model, 5 samples) | ≥ 78 dB, ≥ 82 dB (stretch) | tt 81.67 to 83.47, ss_hot 82.02 to 83.00 | model bench with the new error terms |
| dc_transfer, model_agreement, cal_cycles at ff_cold | ≤ 2 % FS, ≤ 1 % FS, ≤ 100 | 0.134, 0.446, 60.1 | top bench, int1 drawn, before the larger refresh capacitors |
| rc1_trim, rc2_trim, 5 samples | ±5 % | ss_hot −1.93 to 1.78 and −4.04 to −0.36, ff_cold 0.11 to 0.29 and 1.28 to 1.37 | trim bench, int1 drawn |
| startup_rc1_trim, startup_rc2_trim, startup_adder_cm (own rows) | ±5 %, ±5 %, ≤ 50 mV | −0.12, −1.20, 33 at ss_cold | startup bench |
| device_evals_tt (own row) | ≤ 0.5 million | 0.623, missed (0.618 in a run alone, 614.6 iterations a cycle, 1006 MOSFETs) | clean-clone CI run |
| device_evals_ff_cold (own row) | ≤ 1.0 million | 0.933 (927 iterations a cycle, 1006 MOSFETs) | cpu bench, int1 drawn |
| quantizer_threshold (own row) | ≤ 0.1 unit | 0.045 at ss_cold, 0.019 at ff_cold | quantizer ramp, before the comparator merge with the drawn int1, which it does not include |
| int1_trim_reach (own row, int1 configuration) | ≥ 2 codes | 21.16 tt, 6.29 ss_cold, 2.07 ss_hot, 12.74 ff_cold | int1 reach bench on the extracted core |
| ota1_ugb, ota1_gain, int1_noise | ≥ 8 MHz, ≥ 50 dB, ≤ 20 µV | tt 11.55, 66.71, 13.21 | ota1 and int1_noise benches on the extracted int1 |

The model bench and the top bench take the loop model's blocks from one characterisation, `benches/characterise.py`, at their own corner and sample. The model bench runs it at the code the search would load, and the top bench at the code its calibration loaded. Besides the blocks it had before, the model now carries OTA2's lag and leak, the adder's loop gain and settling, the seven comparators' switching points and the noise of int2 and the adder. The DAC lines' noise was already part of int1's input noise and is printed as its share. At tt, sample 1, the model bench reads 82.90 dB with these terms and 83.86 dB without them. The adder's noise is an estimate taken from its held transfer phase.

On the transistor records of the clean-clone CI run, the model from the block simulations reads 0.223 % FS at tt, ss_cold and ff_cold, against 0.223 %, 0.670 % and 0.223 % for the model inferred from the trim code. At ss_hot both read 2.009 % FS. There the transistors overload for about 60 periods after the release at −0.6 FS. In the release period their DAC follows the last calibration decision, about +5 units, while the model's release state holds it at −1 unit.

The sine figure fell from 84.99 dB (clean-clone CI run of 2026-12-22) to 72.5 dB in a `signoff sim` run before the adder's larger refresh capacitors, with a third harmonic near −72 dBc. The same bench read 73.72 dB with int1 on its schematic, 80.33 dB with the earlier comparator and clock generator and int1 drawn, and 79.45 dB with the earlier comparator and int1 on its schematic, so both the leaner comparator and the int2 CMFB change (doc/crossings.rst) cost SNDR, and their cause is not found. Output drivers after the comparators' retiming pair did not help (72.45 dB). The failure notes give the runs.

The DAC's static spur over 200 element draws (`make dac-spur`) is −83.0 dBc at the 99th percentile at 0.021 % per resistor, against −85 dBc. The crossings of the corners are in doc/crossings.rst. The 30-sample trim run at ss_hot on the circuit before the leaner comparator read rc1 −1.98 to 1.72 % and rc2 −3.06 to 0.43 % but for one sample whose gain deck had no DC solution (failure note 22).

### 1.1 Run time

The whole circuit costs 614.6 Newton iterations a clock cycle at tt and 927 at ff_cold with 1006 MOSFETs (cpu bench, int1 drawn), against 966.6 and 2295.9 with 1053 MOSFETs before the leaner comparator and clock generator. The top run at ff_cold took 48 minutes on this host with eight simulations sharing it, inside its 75-minute limit, and the sine run about 25 minutes with three others. CPU seconds differ about 3.5 times between hosts, so the rows on device evaluations, which every host shares, plan the long runs.

### 1.2 Layout

The int1 core is drawn by `layout/int1.tcl` from the kit's device generators (`make layout`), 689.5 µm by 237.3 µm, DRC-clean in Magic and KLayout and LVS-matched to ip/int1.spice in signoff/int1.toml. The extracted C1 reads about 5 % above its schematic because Magic extracts about 4.6 fF between the plates of each unit, so int2's bank, not drawn yet, carries the same coupling to keep tracking int1's code. The drawn fingers add 177 MOSFETs to the whole circuit.

![int1 core layout](doc/int1_layout.png)

### 1.3 Sine run

The spectrum below is of the 84.99 dB run of 2026-12-22 and is kept until a sine run meets the row again.

![Spectrum of the whole-circuit sine run at tt](doc/sine_spectrum.png)

## 2. Use

The required tools are ngspice 45, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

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
| layout/ | Magic script of the int1 core and its plot |
| doc/ | design review table, crossings, failure notes, plots |

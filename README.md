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

The figures below come from a clean-clone `.ci/run` of this circuit started on 2026-12-26 at 02:24 UTC on this host, on the schematic except int1, which is read from its drawn and extracted layout (section 1.2). Its spec check passed 36 of 37 items. It missed device_evals_tt (0.658 million), which stands in `signoff/pending`, and the run ended in SIGNOFF OPEN (section 1.1). The four planted faults of the main configuration were caught, and int1 ended in SIGNOFF PASS with its layout fault caught. The run took 65 minutes, its sine run 52 minutes. The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the operating conditions, the calibration and reset requirements and every row with its run. The report of a run, build/signoff/rudder_sigma/report.json, holds every row at every corner.

The following table lists the main rows.

| Row | Limit | Figure | Source |
|---|---|---|---|
| sine_sndr, whole circuit, −6 dBFS | ≥ 78 dB | 83.78 at tt | transistors |
| harmonic_sndr (own row, outside CI), whole circuit, −6 dBFS at 12.5 kHz, four records | ≥ 78 dB | 85.98 at tt, 85.85 at ss_cold; not run at ss_hot and ff_cold at this setting | transistors, schematic with int1 extracted (section 1.4) |
| sndr, 5 samples a corner | ≥ 78 dB | 81.67 to 84.29 | model |
| dc_transfer | ≤ 2 % FS | 0.134 tt, 0.402 ss_cold, 0.134 ss_hot, 0.134 ff_cold | transistors |
| model_agreement | ≤ 1 % FS | 0.223 tt, 0.223 ss_cold, 0.000 ss_hot, 0.223 ff_cold | model against transistors |
| cal_cycles | ≤ 100 | 60.11 | transistors |
| power | ≤ 1.2 mW | 0.859 at tt | transistors |
| rc1_trim, rc2_trim, 5 samples a corner | ±5 % | −1.93 to 2.04, −4.04 to 1.37 | transistors |
| int1_noise, ota1_ugb, ota1_gain (worst, ss_hot) | ≤ 20 µV, ≥ 8 MHz, ≥ 50 dB | 15.44, 9.56, 66.59 | extracted int1 |
| phase margins, six loops | ≥ 55° | 68.2 and up | transistors |
| dc_range (own row) | ≥ 0.707 FS | 0.8945 at ss_hot and up | model |
| overload_recovery, overload_dc (own rows, ss_hot, −0.707 FS) | ≤ 64 periods, ≤ 2 % FS | 28, 0.387 | transistors |
| device_evals_tt, device_evals_ff_cold (own rows) | ≤ 0.5, ≤ 1.0 million | 0.658 (missed), 0.979 | transistors, cpu bench |

Both DC rows are met at every corner. The DAC does not carry the last calibration decision into conversion, and a clear of the adder's error branch in overload ends the limit cycle that slow-hot at its loaded code held at −3 dBFS (failure notes 30 and 31). The calibration's searches round to the nearest step at every corner (failure note 32). The sine run loaded code 20 and read 83.78 dB; with the DAC's earlier element drivers it read 79.27 dB (CI run of 2026-12-25, 04:41 UTC). Its 1024-sample record scatters by a few decibels between circuits that differ only slightly (failure note 26). The mismatch samples were drawn anew when the clock generator's delay capacitor became a kit device (failure note 35), so every figure over samples moved, and ss_hot sample 3 now loads code 1 with rc2 at −4.04 %.

The model bench and the top bench take the loop model's blocks from one characterisation, `benches/characterise.py`, at their own corner and sample, the model bench at the code the search would load and the top bench at the code its calibration loaded. Besides the DAC, the integrators, OTA1's lag, the block limits and int1's noise, the model carries OTA2's lag and leak, the adder's loop gain and settling, the seven comparators' switching points from a short threshold run and the noise of int2 and the adder. The adder's noise is an estimate from its held transfer phase, without kT/C, and the DAC lines' noise is part of int1's input noise. At tt, sample 1, the model bench read 82.90 dB with these terms and 83.86 dB without them (`signoff sim` runs before the release-state change). The model's adder loses charge near its limit as the transistors' does, its release state holds the DAC at +1 unit, and it clears the adder's error branch after eight full-scale codes in a row, as the logic does. The width of that knee and the virtual-ground error at the limit are fitted at each corner and sample to a slow ramp of the adder alone, which follows the ramps into its limits in the same deck. What the model still leaves out is the kick-back of the comparators on the adder output, the timing errors of the DAC's transitions (section 1.4) and every block's noise in transient, which ngspice cannot simulate.

The following table gives the fitted shape over the five samples of each corner, in fractions of the limit, with the largest miss of a knee point against the fit and the DC range that the model holds (`signoff sim` runs of the model bench on 2026-12-25). At ss_cold the held output stalls on the slow ramp in samples 3 and 4, for four periods near 1.22 V and for two near 1.11 V, before it climbs to the limit, so their fits are poor (model_adder_knee in `signoff/pending`, failure notes 34 and 35).

| Corner | adder_knee_width | adder_limit_error | worst knee point, % | dc_bounded_fs |
|---|---|---|---|---|
| tt | 0.074 to 0.083 | 0.093 to 0.096 | 3.5 | 0.902 to 0.906 |
| ss_cold | 0.066 to 0.228 | 0.035 to 0.102 | 86.7 | 0.898 to 0.910 |
| ss_hot | 0.102 to 0.115 | 0.112 to 0.121 | 4.2 | 0.895 to 0.898 |
| ff_cold | 0.053 to 0.058 | 0.079 to 0.086 | 6.6 | 0.902 to 0.906 |

RST_N may be released as soon as VDD has settled, and no reset delay beyond the supply ramp is needed. The startup bench releases reset as a 0.5 µs supply ramp ends and loads a good trim code at ss_cold and ff_cold (own rows startup_rc1_trim, startup_rc2_trim and startup_adder_cm, met). In the release period after calibration both DAC forces hold the DAC at +1 unit, so the DAC lines no longer carry the last calibration decision into conversion (failure note 30). In conversion the logic holds the adder's error branch at zero for two periods after eight full-scale codes in a row, which ends the limit cycle that slow-hot at its loaded code held at ±0.707 FS (failure note 31).

The DAC's static spur over 200 element draws (`make dac-spur`) is −83.0 dBc at the 99th percentile at 0.021 % per resistor, against −85 dBc. The crossings of the corners, now with the quantizer ramp, are in doc/crossings.rst.

### 1.1 Run time

The whole circuit costs 630.8 Newton iterations a clock cycle at tt and 938.9 at ff_cold with 1043 MOSFETs (cpu bench of the CI run of 02:24 UTC, 0.658 and 0.979 million device evaluations), against 645.6 and 982.1 with 1007 MOSFETs before the DAC's one-gate drivers. The cpu bench runs 20 calibration cycles, in which the DAC is forced and its gates are static. In that CI run the sine run took 52 minutes; in the CI run of 2026-12-25, 16:34 UTC, it had not finished after its 80-minute limit, with 77.3 CPU minutes spent, while three whole-circuit runs of the harmonic row at the lowest priority shared the host for about its first hour. With the earlier drivers the sine run took 78.5 and 69 minutes in the two CI runs of 04:41 and 06:21 UTC on this host, and 22.7 to 32.6 minutes on the faster hosts of 2026-12-24. The count at tt stays in the pending list, and the sine run's time on this host is that item's risk. CPU seconds differ about 3.5 times between hosts, so the rows on device evaluations, which every host shares, plan the long runs.

### 1.2 Layout

The int1 core is drawn by `layout/int1.tcl` from the kit's device generators (`make layout`), 689.5 µm by 237.3 µm, DRC-clean in Magic and KLayout and LVS-matched to ip/int1.spice in signoff/int1.toml. The extracted C1 reads about 5 % above its schematic because Magic extracts about 4.6 fF between the plates of each unit, so int2's bank, not drawn yet, carries the same coupling to keep tracking int1's code. The drawn fingers add 177 MOSFETs to the whole circuit.

![int1 core layout](doc/int1_layout.png)

### 1.3 Sine run

The spectrum below is of the sine run of the CI run of 2026-12-25, 04:41 UTC, with the DAC's earlier element drivers (79.27 dB).

![Spectrum of the whole-circuit sine run at tt](doc/sine_spectrum.png)

### 1.4 Harmonics in band

The sine row's tone puts only its second and third harmonics in band. `make harmonics` runs the whole circuit with a −6 dBFS tone at 12.5 kHz, bin 4 of 1024, whose second to fourth harmonics all fall in band: four 1024-period records at each corner, each with its own clock jitter draw and input phase and with each T, TRIM and READY output loading a kit buffer input. The row harmonic_sndr of `benches/harmonics.toml` holds the signal over the records' mean noise and distortion, with int1's input noise over the band added, at 78 dB. Its runs use trtol 1, reltol 1e-3 and no device bypass. The other long runs' trtol 7 lets each DAC driver edge fall in about one time step, which moves the charge that the edge delivers, and device bypass at reltol 1e-3 adds a third harmonic near −78 dBc to the records (failure note 36). A record takes 157 to 167 CPU minutes on this host, so the row runs outside CI. The following table gives the runs of `signoff sim` started on 2026-12-26 at 16:18 UTC, on the schematic with int1 read from its extracted layout; the harmonics are read over ±1 bin.

| Corner | harmonic_sndr, dB | records, dB | HD2, HD3, HD4, dBc |
|---|---|---|---|
| tt | 85.98 | 89.07 to 92.74 | −97.1, −98.4, −89.1 |
| ss_cold | 85.85 | 87.74 to 92.58 | −96.6, −97.2, −89.1 |
| ss_hot | not run at this setting | | |
| ff_cold | not run at this setting | | |

`make edge-numerics` shows what the row's numerics do to the DAC's charge. It runs the clock generator, the quantizer and the DAC alone on the ideal loop's codes for the row's tone at three settings: dac_isi's numerics (reltol 1e-4, no bypass, steps of 2 ns at most), which resolve each edge, the row's, and trtol 7 with device bypass. It integrates each period's DAC charge over each run's own time points and reads the difference from dac_isi's numerics in band against the tone. The row edge_charge_error holds that difference at −100 dBc for the row's numerics.

| Corner | edge_charge_error (row's numerics), dBc | its third harmonic, dBc | at trtol 7 with bypass, dBc | its third harmonic, dBc |
|---|---|---|---|---|
| tt | −121.0 | −124.2 | −72.3 | −74.2 |
| ss_cold | −115.3 | −115.6 | −77.4 | −82.5 |
| ss_hot | −113.9 | −116.1 | −75.3 | −76.1 |
| ff_cold | −121.0 | −121.9 | −79.4 | −83.0 |

These are `signoff sim` runs of `edge_numerics` started on 2026-12-26 between 16:21 and 17:42 UTC, on the schematic.

Each DAC element drove its two sides through different gates, so its charge depended on which element switched and on the direction of the change, which a thermometer DAC turns into distortion (failure note 36). Both sides are now driven through the same gate, the outp side from tb and the outn side from t. `make dac-isi` runs the clock generator, the quantizer and the DAC alone on a random code sequence and fits each period's charge to each element's changes. The spread of the elements' delays and the largest part that follows the direction of the change fell from 152.9 and 167.9 ps to 55.0 and 17.1 ps at tt and from 197.2 and 243.1 ps to 47.3 and 12.0 ps at ss_cold, and the ideal loop model with those errors in its DAC loses 0.38 and 0.27 dB at −6 dBFS against 7.95 and 10.91 dB before (`signoff sim` runs of `dac_isi` on 2026-12-25, on the schematic). With the present drivers it read 54.0 and 10.4 ps at ff_cold and 80.1 and 19.1 ps at ss_hot, a model loss of 0.22 and 0.59 dB. With these drivers harmonic_sndr holds at tt and ss_cold (table above); it was not run at ss_hot and ff_cold at its numerics, and the row stands in `signoff/pending`.

## 2. Use

The required tools are ngspice 45, Verilator, Magic, Netgen, KLayout, the SKY130 PDK under `PDK_ROOT`, Python 3 with `venv`, and `signoff`, the project's sign-off command. Only a run whose last line reads SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

The main job sets up the Python environment, builds the calibration logic, runs the whole circuit converting a −6 dBFS sine at the typical corner and plots its spectrum to `doc/sine_spectrum.png`:

    make sine

The tests run pytest and then `signoff run` on each configuration in `signoff/`:

    make test

The whole circuit with a tone whose harmonics fall in band at the four corners (section 1.4), sixteen runs of 157 to 167 CPU minutes each, the DAC's transition charge, and the DAC's charge at the harmonic row's numerics against resolved ones, each at the four corners, run outside CI by:

    make harmonics
    make dac-isi
    make edge-numerics

The datasheet's plots of the model's SNDR against input level and of the trim codes and residues are made outside CI, after `make test`, by:

    make datasheet-plots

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

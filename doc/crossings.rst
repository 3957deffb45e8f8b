=============================
rudder-sigma corner crossings
=============================

1. Crossings
============

The four sign-off corners join slow transistors with high RC and fast transistors with low RC, each at one supply and temperature. The crossings below join the extremes that those corners keep apart. They are defined in ``benches/crossings.toml``, which includes the main configuration, and are run outside CI by ``make crossings`` (one ``signoff sim`` per bench and crossing). The slow-cold crossing is read as slow-cold with RC typical, because the sign-off corner ss_cold already has slow transistors at −40 °C and 1.7 V with RC high.

The following table gives each crossing.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Transistors
     - Supply
     - Temperature
     - res and cap
   * - ss_cold_rc_typical
     - ss
     - 1.7 V
     - −40 °C
     - typical
   * - ff_hot_low_supply
     - ff
     - 1.7 V
     - 85 °C
     - typical
   * - ff_cold_rc_high
     - ff
     - 1.9 V
     - −40 °C
     - high
   * - ss_hot_rc_low
     - ss
     - 1.7 V
     - 85 °C
     - low

2. Results
==========

Each block's shortest bench was run once at each crossing on 2026-12-23, on the schematic with estimated wire loads, with ``signoff sim benches/crossings.toml BENCH --corner CROSSING``. The int1 benches (ota1, int1_noise, int1_offset) and the model bench ran on the circuit before the int2 change below, which leaves their blocks alone; the stability bench ran before and after it. The following table gives each row at each crossing against the specification's limit.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - ota1_ugb
     - ≥ 8 MHz
     - 13.9
     - 10.2
     - 12.0
     - 12.1
   * - ota1_gain
     - ≥ 50 dB
     - 67.6
     - 60.5
     - 67.8
     - 65.6
   * - int1_noise
     - ≤ 20 µV
     - 11.9
     - 14.8
     - 12.3
     - 14.1
   * - int1_offset, σ of 30 samples
     - ≤ 2 mV
     - 1.50
     - 1.37
     - 1.47
     - 1.39
   * - pm_int1_dm, pm_int1_cm
     - ≥ 55°
     - 105.8, 86.6
     - 94.9, 76.5
     - 101.3, 90.9
     - 86.6, 70.9
   * - pm_int2_dm, pm_int2_cm, before
     - ≥ 55°
     - 85.0, 69.9
     - 76.0, 60.3
     - 90.3, 80.4
     - 68.8, **51.1**
   * - pm_int2_dm, pm_int2_cm, after
     - ≥ 55°
     - 85.6, 77.0
     - 76.2, 68.2
     - 90.6, 85.4
     - 68.9, 60.6
   * - pm_adder_dm, pm_adder_cm
     - ≥ 55°
     - 104.7, 91.5
     - 93.7, 89.0
     - 91.2, 88.3
     - 95.4, 89.4
   * - sndr, model, 5 samples
     - ≥ 78 dB
     - 83.65 to 84.55
     - 82.42 to 82.93
     - 83.73 to 84.16
     - 82.84 to 83.99

The model bench's calibration code is 28, 22, 9 and 49 at the four crossings, inside the bank's 0 to 62.

int2's common-mode loop had 51.1° at slow-hot with RC low, where the low Miller and bank capacitance raise its crossover, against 68.2° at the sign-off corner ss_hot. Its CMFB now runs at twice the current into a 1:2 mirror to the top sources instead of 1:4, which doubles the pole at the mirror's diode node and halves the loop gain, and the margin is 60.6° there and 71.9° at tt (64.5° before). A row at a crossing cannot join the main configuration, because every whole-circuit row without its own corner list would then run at the crossing too (one more top run of an hour), so this case is held by ``make crossings`` outside CI.

The quantizer ramp (comparators, ladder and clock generator) ran at all four crossings on 2026-12-25, on the present circuit, with ``signoff sim benches/crossings.toml quantizer_ramp --corner`` and the four crossings. The following table gives its rows.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_rc_typical
     - ff_hot_low_supply
     - ff_cold_rc_high
     - ss_hot_rc_low
   * - quantizer_threshold
     - ≤ 0.1 unit
     - 0.0192
     - 0.0192
     - 0.0064
     - 0.0064
   * - strobe_after_hold
     - ≥ 0.05 ns
     - 0.2355
     - 0.1753
     - 0.1506
     - 0.2291
   * - inputs_after_hold
     - ≥ 0.05 ns
     - 0.3934
     - 0.2986
     - 0.2419
     - 0.3930
   * - taps_after_autozero
     - ≥ 0.05 ns
     - 0.3334
     - 0.2530
     - 0.2081
     - 0.3231
   * - retime_after_strobe
     - 2.5 to 11 ns
     - 5.928
     - 5.011
     - 3.241
     - 7.411
   * - retime_before_reset
     - ≥ 0.1 ns
     - 0.6295
     - 0.5847
     - 0.4068
     - 0.7370
   * - node_excursion
     - ≤ 0.3 V
     - 0.1684
     - 0.1428
     - 0.1660
     - 0.1725

Every row is met at every crossing.

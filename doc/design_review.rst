=============================
rudder-sigma design review
=============================

1. Findings
===========

The plan was reviewed before design work by reading the specification and the plan alone, in four passes and a later reading of the revised plan. Each finding below was shown with a concrete failing case and was fixed in the plan before the blocks were sized. The following table gives each finding with its severity, its fix and the test or run that covers it. A test marked *waits* belongs to a part that is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Differential-difference preamplifiers steer fully beyond about 0.3 V, so the outer thresholds decide on tail mismatch.
     - Serious
     - Comparators sample their tap on input capacitors in phi1 with the preamplifier auto-zeroed; the adder works at half scale.
     - Quantizer threshold ramp at ss_cold and ff_cold, own row ``quantizer_threshold`` (0.1 unit), calibration taps included.
   * - R2
     - A bank of 0.77 to 1.43 puts 1.10 of nominal at mid code and misses slow-hot and fast-cold.
     - Serious
     - Taps target nominal RC; banks span 0.72 to 1.42; C2 is built from C1's unit cell.
     - Trim bench prints the code at every corner and sample with ``rc1_trim`` and ``rc2_trim``, and without mismatch for the nominal die (failure note 32).
   * - R3
     - int2 at 2 MHz and 40 dB reads 6 to 16% slow, and it takes int1's code.
     - Serious
     - int2 with GBW of at least 20 MHz and 60 dB loaded.
     - ``rc2_trim`` at every corner; the ota2 bench.
   * - R4
     - A Hann window on 1024 samples reads 74 to 78 dB for an ideal loop.
     - Serious
     - Hann-squared window, signal in 3 bins each side, tone in bin 5, DC dropped.
     - pytest: ideal-loop records of 1024 samples against the long-record SQNR, known tones, out-of-band tones that must fail.
   * - R5
     - Two forced full-scale cycles need a tap beyond the ladder.
     - Serious
     - Calibration taps on their own ladder nodes; three periods of 3/7 FS (R12).
     - Trim bench swing printout (int1 within 0.45 V, adder within 0.25 V per side). At this landing the adder peaks at 0.39 V per side at ss_cold in the fastest trials, which stands open.
   * - R6
     - Holds and tap released before the strobe keep every bit.
     - Serious
     - Sample on the edge that ends integrate; tap select and holds asserted through the strobe.
     - Logic bench; trim at tt within one step of nominal.
   * - R7
     - Offsets dominate the trim error with one search.
     - Serious
     - Two searches of opposite polarity, their sum loaded; auto-zeroed comparators.
     - ``rc1_trim`` and ``rc2_trim`` with 5 mismatch samples at every corner.
   * - R8
     - An input step overloads the loop, and a model without limits runs away.
     - Serious
     - Model clips at block limits and starts from the released state. The release period holds the DAC at +1 unit, so the lines do not carry the last calibration decision into conversion (failure note 30).
     - Model bench with block limits and both start states; ``model_agreement`` from the top runs at every corner; logic bench check of the release period.
   * - R9
     - DAC elements at 0.05% miss -85 dBc on about half of all dies.
     - Serious
     - Elements of 5.73 um by 4.9 mm, eight series pieces each.
     - Each model sample runs with its own DAC element weights from the schematic. The spur-yield Monte Carlo over many draws *waits*.
   * - R10
     - The whole-circuit runs exceed the 30-minute aim.
     - Minor
     - Sine row first; faults aim at block benches; CPU per cycle recorded.
     - CPU per cycle of the 20-cycle top run in the README.
   * - R11
     - The DAC lines delay the current by RC/6, and one kit instance per element hides it.
     - Serious
     - Eight series kit pieces per element; the model carries the same eight-section line.
     - Whole-circuit sine and top runs with the eight-piece DAC; the model bench fits the line RC of each corner from an .ac run of one element.
   * - R12
     - One forced period measures OTA1's lag as RC error.
     - Serious
     - Three periods of 3/7 FS; taps from int1's simulated typical response.
     - ``rc1_trim`` and ``rc2_trim`` at every corner.
   * - R13
     - No bench applies -3 dBFS, so an overload inside the input range passes every row.
     - Serious
     - The model bench runs -3 dBFS from reset and from the release state and fails if the loop is not bounded. The logic clears the adder's error branch for two periods after eight full-scale codes in a row, which ends the limit cycle that slow-hot at its loaded code held at ±0.707 FS (failure note 31).
     - Model bench at every corner and sample (peak quantizer input from reset and from the release state, dc_range row); model test of slow-hot's loaded-code blocks at ±0.707 FS with and without the clear; logic bench cases of the clear and the planted fault overload_clear_left_out; the overload bench, −0.707 FS DC through calibration on the whole circuit at ss_hot (own rows overload_recovery and overload_dc).
   * - R14
     - Phase margin passes in conversion and fails in reset.
     - Serious
     - Stability bench measures conversion and reset at codes 0 and 62; each row is the worst.
     - ``pm_int1_*`` and ``pm_int2_*`` at every corner.
   * - R15
     - The untrimmed line RC spread pushes the out-of-band gain above 3 at ss_hot.
     - Serious
     - Resonator and a minimax fit over the spread.
     - Model bench out-of-band gain (``ntf_gain``) at every corner.
   * - R16
     - One precharge period leaves the lines at 73% at ss_hot.
     - Serious
     - Force applied two periods ahead; six cycles a trial.
     - ``rc1_trim`` at ss_hot and ff_cold with mismatch samples.
   * - R17
     - The mean of two rounded five-bit codes can be a whole step off.
     - Serious
     - Half-step unit in each bank; the six-bit sum is loaded.
     - Logic bench over all 34 x 34 code pairs.
   * - R18
     - The noise table did not follow from the loop.
     - Minor
     - Quantization noise taken from the loop model with the resonator.
     - ``sndr`` and ``sndr_typical``.
   * - R19
     - The drawn 5.73 um resistor has a coefficient of 3.7%, not 3.55%.
     - Minor
     - None in the element; the Monte Carlo prints the yield at 0.022% too.
     - ``make dac-spur``, outside CI, 200 draws at 0.021 % and 0.022 %. The 99th percentile is −83.0 and −82.3 dBc, so the item is open.
   * - R20
     - The minimax fit left out OTA1's lag.
     - Serious
     - Lag and a 10 to 20 ns latch included in the fit.
     - Model bench out-of-band gain with OTA1's lag taken from an .ac run at the corner.
   * - R21
     - The resonator makes the DC gain 0.95.
     - Serious
     - Input resistors of 38.0 kOhm.
     - ``dc_transfer`` at every corner.
   * - R22
     - int2 swings 0.4 V per side at -3 dBFS.
     - Serious
     - c2 and C2 scaled together; Rg scaled to hold w0.
     - Trim bench swing printout; model -3 dBFS runs.
   * - R23
     - The resonator doubles the cost of beta error.
     - Minor
     - beta from the adder's retained feedback charge, so it is unity but for the OTA's leak.
     - Adder charge-transfer bench (``adder_check``), run at tt, ss_cold and ff_cold outside CI: beta 0.9994 to 0.9995.

2. Departures from the plan
===========================

The adder keeps its feedback charge from cycle to cycle in conversion instead of sampling and re-injecting the error on separate capacitors. Its output is then y[n] = y[n-1] + c1·v1 + c2·v2 − α·D[n-1], which is the plan's noise-coupled sum with β = 1, so β rests on the OTA's leak alone (0.9994 to 0.9995 at three corners) and no ping-pong capacitors or extra clock are needed.

C2 equals C1 (14.0 pF, the same bank) because binary weights in whole units of the shared MIM cell allow no value near 11 pF. c2 (1.82 from 30/33) and Rg (537 kΩ) were refitted to the same loop coefficients, and R2 is 4.9% above 160 kΩ so that int2 is nominal at int1's code. int2's OTA is a folded cascode followed by a common-source stage, since a single folded-cascode stage cannot reach 60 dB into the resonator within its current.

The banks span 0.63 to 1.41 of 14.0 pF (C1 = 102 + 2·code units and C2 = 103 + 2·code units of an 86.9 fF cell) instead of 0.72 to 1.42. The codes that put int1 on nominal run from about −3 at ss_hot to 54 at ff_cold, and each five-bit search saturates at its ends, so the range was moved down and widened. int2 has one unit more than int1 to centre its error over the corners.

Each comparator holds its decision in a cross-coupled output pair that two-nfet stacks set from the StrongARM outputs while ret is high, about 5 ns after the strobe. ret comes from one slow inverter and a NOR with p1b in the clock generator. Outputs that changed as soon as the latch settled followed its overdrive-dependent settling time, and that set an in-band floor near 78 dB.


3. Review of the whole circuit
==============================

A later review ran the whole circuit as built, profiled its run time and read every block's netlist. The following table gives its six findings (R24 to R29) and those found after it, with the fix and the test or run that now covers each.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - The sine run and the top run at ff_cold fit their limits on one host and time out on another, so the CI verdict depends on the host.
     - Serious
     - Comparator from 63 to 37 MOSFETs and clock generator from 72 to 30, with fewer serial edges a cycle and no RC delay ramp. A doubled truncation tolerance cost 4 dB and was not kept.
     - cpu bench rows ``device_evals_tt`` (0.5 million) and ``device_evals_ff_cold`` (1.0 million). With int1 extracted they read 0.618 and 0.976 million, so the typical row is open.
   * - R25
     - The model in model_agreement is built from the trim code, not from block simulations.
     - Serious
     - One characterisation for the model and top benches (``benches/characterise.py``), run by the top bench at the code its calibration loaded.
     - ``model_agreement`` from the top bench at every corner, with the model's release state following the last calibration decision as the transistors do (failure note 27). The release period holds the DAC at +1 unit (failure note 30), and the row is met at every corner.
   * - R26
     - The model and the transistors part in overload, and the model's DC range has little margin.
     - Serious
     - The model's adder loses charge near its limit as the transistors' does (failure note 28), and the model bench runs DC inputs of ±0.707 FS from the release state at every corner and sample and prints the DC range it holds.
     - The model bench's DC runs, which fail the bench when unbounded, and the project's row dc_range (at least 0.707 FS). A whole-circuit step of 0.75 FS at ss_cold was compared once with the model (scratch deck). The shape of the loss near the limit is fitted at each corner and sample to a slow ramp of the adder, except at ss_cold sample 3, listed as model_adder_knee (failure notes 33 and 34).
   * - R27
     - The strobe rose before the hold switches opened.
     - Minor
     - The strobe is p2b, one inverter after the hold phase p2e, and the input switches run on p1 and p2, two inverters after p1e and p2e.
     - Quantizer ramp rows ``strobe_after_hold``, ``inputs_after_hold``, ``taps_after_autozero``, ``retime_after_strobe`` and ``retime_before_reset`` at ss_cold and ff_cold, with ``quantizer_threshold``.
   * - R28
     - The adder's common mode starts near VDD and settles in about 25 cycles.
     - Minor
     - Refresh capacitors equal to the sense capacitors. Reset may be released as soon as the supply has settled.
     - startup bench rows ``startup_rc1_trim``, ``startup_rc2_trim`` and ``startup_adder_cm`` at ss_cold and ff_cold, reset released at the end of a 0.5 µs supply ramp.
   * - R29
     - Stack nodes are driven past the rails.
     - Minor
     - Clock generator and comparator stacks reordered. The DAC and adder stack fixes saved no iterations and lowered β, so they were not kept.
     - Quantizer ramp row ``node_excursion`` (0.3 V) at ss_cold and ff_cold for the clock generator and comparators. The DAC and adder nodes are not covered.
   * - R30
     - A CLK buffer with edges far faster than the benches' 0.5 ns fails sine_sndr at tt with a third harmonic.
     - Serious
     - The datasheet names the benches' clock and the failure.
     - No bench runs a fast clock.
   * - R31
     - crd, which sets the retiming delay, was an ideal capacitor.
     - Minor
     - An nfet gate capacitor of 90 fF, whose oxide tracks the long nfet's.
     - pytest ``test_elements`` fails on any plain R, C or L in ip/ but the parasitic estimates.
   * - R32
     - DAC elements drove their two sides through unequal gates; in-band harmonics at 12.5 kHz put the SNDR under 78 dB.
     - Serious
     - Both sides through one OAI21 gate, from tb and t.
     - ``harmonic_sndr`` (``make harmonics``), ``dac_isi``, pytest ``test_dac_drive``.
   * - R33
     - At trtol 7 DAC driver edges fell in one time step, and device bypass at reltol 1e-3 added a third harmonic near −78 dBc to harmonic_sndr.
     - Minor
     - The row runs at trtol 1 without bypass.
     - ``edge_charge_error`` (``make edge-numerics``).

======================
rudder-sigma datasheet
======================

1. Description
==============

rudder-sigma is a continuous-time delta-sigma modulator for the receive-power and laser-bias monitor channel of optical transceivers. It converts a ±0.9 V differential input in a 50 kHz band at a 3.2 MHz clock (OSR 32) into an eight-level thermometer code, and trims its own integrator time constants at every power-up. It is built on SKY130 1.8 V devices for 1.7 to 1.9 V and −40 to 85 °C.

Two active-RC integrators with a resonator form a second-order feed-forward loop. A switched-capacitor adder adds their outputs and re-injects the previous cycle's quantization error, which adds a zero at DC and gives third-order noise shaping. A flash of seven auto-zeroed StrongARM comparators on a resistor ladder drives a seven-element NRZ resistor DAC into the first integrator's summing nodes. Calibration logic searches the capacitor banks of both integrators after reset and loads one six-bit code into both.

::

                 Rin                 R2
 VINP/VINN ──────/\/──┬──[int1]──┬───/\/───[int2]──┬─────────┐
                      │          │                 │         │
                      ├────/\/───┼─────────────────┘ Rg      │
 DAC 7 x 280k ────────┘          │   (resonator)             │
     ▲                           └──────►[SC adder + E·z⁻¹]◄──┘
     │                                          │
     │                               [ladder + 7 comparators]
     └──────────────── T[6:0] ──────────────────┴──► calibration logic ──► TRIM[5:0] to both banks

The input resistors are 38.0 kΩ rather than 40 kΩ. The resonator takes 5.2 % of the input current at DC, and the smaller resistors restore a DC gain of one with the full scale kept at ±0.9 V.

2. Pins
=======

The following table lists the pins of the subcircuit ``rudder_sigma`` in ``ip/rudder_sigma.spice``.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - VINP, VINN
     - analog input
     - differential input around VCM, ±0.45 V a side at full scale, through the 38.0 kΩ input resistors
   * - VCM
     - reference input
     - 0.9 V common mode
   * - VREFP, VREFN
     - reference input
     - DAC references, 1.35 V and 0.45 V
   * - IBIAS
     - current input
     - 5 µA into the pin, into an nfet diode to VSS
   * - CLK
     - digital input
     - 3.2 MHz clock, 50 % duty cycle, swinging from VSS to VDD with 0.5 ns edges from a 50 Ω source, 20 ps rms jitter in the sine bench
   * - RST_N
     - digital input
     - active-low reset, synchronous release on a rising CLK edge
   * - T0 to T6
     - digital output
     - thermometer code, T0 the lowest threshold; each T also drives the outn gate of its DAC element, and the harmonic and DAC transition benches load it with one kit buffer input (sky130_fd_sc_hd__buf_2)
   * - TRIM0 to TRIM5
     - digital output
     - loaded trim code, for test
   * - READY
     - digital output
     - high once calibration has ended and conversion runs

The output level is the number of T bits high, 0 to 7, mapped to (2·count − 7)/7 of full scale. The comparators decide at the falling edge of CLK, and T0 to T6 change a few nanoseconds later and hold for a whole period, so they are read on the next rising edge of CLK.

Every bench of the project drives CLK from VSS to VDD with 0.5 ns edges, and every whole-circuit bench does so through 50 Ω, so the figures of this datasheet hold for that clock. With the DAC's earlier element drivers, a CLK driven directly by a standard-cell buffer, whose edges are much faster, failed the sine_sndr row at tt with a third harmonic: the comparators' retiming latches then switched T0 to T6 at instants that depended on the comparator and on the direction of the change, and the widths of the NRZ DAC pulses followed the signal. The element drivers now cancel the direction (failure note 36), but no bench has run such a clock with them.

3. Operating conditions
=======================

The IP is specified over the conditions in the following table. The sign-off corners are tt (1.8 V, 27 °C), ss_cold (1.7 V, −40 °C, RC high), ss_hot (1.7 V, 85 °C) and ff_cold (1.9 V, −40 °C, RC low). Crossings of these extremes were run once outside CI (doc/crossings.rst).

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply VDD
     - 1.7 V
     - 1.8 V
     - 1.9 V
   * - Temperature
     - −40 °C
     - 27 °C
     - 85 °C
   * - Clock, VSS to VDD, 0.5 ns edges from a 50 Ω source (section 2)
     -
     - 3.2 MHz
     -
   * - Input, differential
     - −0.707 FS
     -
     - 0.707 FS (−3 dBFS, section 8)

4. Results
==========

The figures below come from the clean-clone ``.ci/run`` started on 2026-12-26 at 02:24 UTC on this host, unless a line names another run. Every row is simulated on the schematic with estimated wire loads, except that int1 is read from its drawn and extracted layout (section 9). The model figures come from the loop model with every block parameter taken from block simulations at the same corner and sample.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Figure
     - Source
   * - sine_sndr, −6 dBFS, whole circuit
     - ≥ 78 dB
     - 83.78 at tt
     - transistors
   * - harmonic_sndr (own row, outside CI), −6 dBFS at 12.5 kHz, whole circuit, four records a corner
     - ≥ 78 dB
     - 85.98 at tt, 85.85 at ss_cold (``make harmonics`` at trtol 1, reltol 1e-3 and no device bypass, ``signoff sim`` runs started on 2026-12-26 at 16:18 UTC); not run at ss_hot and ff_cold at this setting
     - transistors, schematic with int1 extracted
   * - edge_charge_error (own row, outside CI), the DAC's charge at harmonic_sndr's numerics less that at resolved numerics, in band
     - ≤ −100 dBc
     - −121.0 at tt, −115.3 at ss_cold, −113.9 at ss_hot, −121.0 at ff_cold (``make edge-numerics``, ``signoff sim`` runs on 2026-12-26); −72.3 to −79.4 at trtol 7 with bypass
     - transistors, schematic
   * - sndr, −6 dBFS, 5 samples a corner
     - ≥ 78 dB
     - 81.67 to 84.29, lowest at ff_cold sample 5
     - model
   * - sndr_typical (stretch)
     - ≥ 82 dB
     - 81.86 to 83.72, missed at sample 5
     - model
   * - dc_transfer, worst of three DC inputs
     - ≤ 2 % FS
     - 0.134 tt, 0.402 ss_cold, 0.134 ss_hot, 0.134 ff_cold
     - transistors
   * - model_agreement
     - ≤ 1 % FS
     - 0.223 tt, 0.223 ss_cold, 0.000 ss_hot, 0.223 ff_cold
     - model against transistors
   * - cal_cycles
     - ≤ 100
     - 60.11 at every corner
     - transistors
   * - power, references excluded
     - ≤ 1.2 mW
     - 0.859 at tt
     - transistors
   * - rc1_trim, rc2_trim, 5 samples a corner
     - ±5 %
     - −1.93 to 2.04 and −4.04 to 1.37, rc2 lowest at ss_hot sample 3 (code 1)
     - transistors
   * - int1_noise, 100 Hz to 50 kHz
     - ≤ 20 µV
     - 10.85 to 15.44, 15.44 at ss_hot
     - extracted int1
   * - ota1_ugb, ota1_gain
     - ≥ 8 MHz, ≥ 50 dB
     - 9.56 MHz and 66.59 dB at ss_hot, the lowest
     - extracted int1
   * - int1_offset (stretch), 30 samples
     - < 2 mV sigma
     - 1.32 mV at tt
     - transistors
   * - phase margins, six loops
     - ≥ 55°
     - 68.2° (int2 common mode, ff_cold) and up
     - transistors
   * - dc_range (own row), 5 samples a corner
     - ≥ 0.707 FS
     - 0.8945 at ss_hot and up
     - model
   * - overload_recovery, overload_dc (own rows), −0.707 FS through calibration at ss_hot
     - ≤ 64 periods, ≤ 2 % FS
     - 28 periods, 0.387 % FS
     - transistors
   * - startup rows (own), reset at the end of the supply ramp
     - ±5 %, ±5 %, ≤ 50 mV
     - ss_cold −0.12 %, −1.20 %, 34.4 mV; ff_cold 0.16 %, 1.33 %, 30.1 mV
     - transistors

The spectrum of the whole-circuit sine run at tt of the CI run of 04:41 UTC, with the DAC's earlier element drivers, is shown below, plotted by ``benches/plot_spectrum.py`` (which ``make sine`` also runs).

.. image:: sine_spectrum.png

The sine record has 1024 samples, so its band holds 16 bins and its SNDR scatters by a few decibels between circuits that differ only slightly (failure note 26).
5. Calibration
==============

After reset release the logic runs two five-bit successive-approximation searches of int1's capacitor bank. The first forces the DAC to +3 units (3/7 FS) and compares int1's ramp against the positive calibration tap, and the second forces −3 units against the negative tap. Each trial runs with the bank half a step below the trial code, so each search rounds to the nearest step, and takes six clock cycles, as given in the following table. The sum of the two five-bit codes is loaded into both banks as a six-bit code in half steps, so their mean is taken without a second rounding and the offsets of int1, int2, the adder and the middle comparator cancel to first order.

.. list-table::
   :header-rows: 1

   * - Cycles
     - Action
   * - 2
     - trial code set on both banks; int1, int2 and the adder in reset; DAC force applied so that its lines carry their steady current
   * - 3
     - int1 integrates the forced DAC with the input disconnected; int2 and the adder's error branch held at zero
   * - 1
     - the middle comparator reads int1 against its calibration tap, and the bit is kept or cleared

After the last decision comes one release period, in which int1, int2 and the adder's error branch are still reset, the input is connected and both DAC forces hold the DAC at +1 unit (elements 0 to 3 up), so that the DAC lines enter conversion near the level of the first decisions. READY rises 60.1 clock cycles after reset release at every sign-off corner (cal_cycles, top bench), against a limit of 100. During calibration the input resistors are parked at VCM, so an input at full scale has no effect. The trim figure of the trim bench is each integrator's time constant at the loaded code, from its gain at 10 kHz with its real OTA and loads, against nominal R·C. The codes and residues over the corners and samples of the CI run of section 4 are shown below (``benches/plot_datasheet.py``).

.. image:: trim_residues.png

In calibration int1 swings up to 0.447 V a side (trim bench, ff_cold sample 5) and the adder up to 0.244 V a side (ff_cold sample 1), in the CI run of section 4, inside the plan's 0.45 V. int1's output limit is about 0.78 V a side at ss_hot and higher elsewhere (v1_limit_v, model bench).

6. Reset and power-up
=====================

RST_N may be released as soon as VDD has settled. The startup bench releases reset as a 0.5 µs supply ramp ends and meets its own rows at ss_cold and ff_cold: at ss_cold rc1 −0.12 %, rc2 −1.20 % and the adder's output common mode 34 mV from VCM at the first decision, against 50 mV. No reset delay beyond the supply ramp is needed. IBIAS, VCM and the references must be present before reset is released.

With a DC input of −0.6 FS applied through calibration, the last run of full-scale codes ended 8 periods after READY at tt and ff_cold, 20 at ss_cold and 22 at ss_hot (top bench, ``signoff sim`` runs on 2026-12-24, before the rounding calibration of failure note 32). Readings in the first 40 periods after READY should be discarded.

7. Power
========

Supply power, references excluded, is given in section 4 (power row, top bench at tt, on transistors). The current budget of the plan is 550 µA.

8. Stable input range
=====================

The loop holds DC inputs of either sign from the calibration release up to 0.8945 FS at the worst sample of ss_hot and 0.898 FS or more at the other corners (dc_bounded_fs, model bench, five samples, CI run of section 4), against the −3 dBFS (0.707 FS) of the specification (dc_range row). A −3 dBFS tone from reset and from the release state keeps the quantizer input below 23 units in the model. A whole-circuit step from 0 to 0.75 FS just after release at ss_cold left overload after 104 periods and settled at a mean of 0.7445 FS (scratch deck, 2026-12-23, before the overload clear), and the model with the same block values left it after 115 periods at 0.7479 FS.

When the quantizer saturates, the adder's output runs past the quantizer's range and its error branch would feed that excess back as quantization error. After eight full-scale codes in a row in conversion the logic therefore holds the error branch at zero for two periods, which resets CF. Before the rounding calibration of failure note 32 the whole-circuit calibration of the nominal die at ss_hot loaded code 0, 3.6 % short on int1's time constant and 5.8 % on int2's, and there a DC input of ±0.707 FS from the release state held the transistors in a limit cycle for a whole 220-period record without the clear, and left overload after about 35 and 38 periods with it, the mean of periods 32 to 160 within 0.06 % FS of the input (scratch deck from top.sp, 2026-12-24). The overload bench holds that case at ss_hot with −0.707 FS: the last run of three or more full-scale codes must end within 64 conversion periods (overload_recovery) and the mean code must be within 2 % FS of the input (overload_dc). In the model without noise at the loaded codes of the four corners, tones of 0.707 and 0.75 FS never gave two full-scale codes in a row (scratch runs, 2026-12-24), so the clear stays off in normal use.

SNDR against input level from the model, at tt and ss_hot, is shown below (``make datasheet-plots``, level_sweep bench, 2026-12-25). The peak is 86.96 dB at −3 dBFS at tt and 86.46 dB at ss_hot.

.. image:: sndr_levels.png

9. Views
========

The following table lists the views of the IP.

.. list-table::
   :header-rows: 1

   * - View
     - Files
   * - Transistor netlists, one block a file
     - ``ip/*.spice``
   * - Calibration logic, synthesisable SystemVerilog, and its d_cosim wrapper
     - ``rtl/rs_cal.sv``, ``rtl/rs_cal_cosim.sv``
   * - int1 core layout, built by a Magic script
     - ``layout/int1.tcl``
   * - Loop model with the block errors
     - ``model/``
   * - Benches and sign-off configuration
     - ``benches/``, ``signoff/``

The int1 core (OTA1, its CMFB, the input resistor pair and the C1 bank with its switches) is the only drawn block. It measures 689.5 µm by 237.3 µm, is DRC-clean in Magic and KLayout and matches ip/int1.spice in Netgen, and the whole-circuit benches read it from its extracted netlist.

.. image:: int1_layout.png

10. Not signed off
==================

The main configuration ends in SIGNOFF OPEN, not SIGNOFF PASS, because of the items in the following table, each standing in ``signoff/pending`` with its reason.

.. list-table::
   :header-rows: 1

   * - Item
     - Reason
   * - device_evals_tt (own row)
     - 0.658 million device evaluations a cycle against 0.5 million (CI run of section 4) after four recorded attempts. The wider non-overlap gap that the sine row needs added 5 %, and the DAC's one-gate drivers 1.2 %. In that run the sine run took 52 minutes on this host; in the CI run of 2026-12-25, 16:34 UTC, it had not finished after its 80-minute limit, and with the earlier drivers it took 78.5 and 69 minutes in two CI runs on this host.
   * - harmonic_sndr (own row)
     - At trtol 1, reltol 1e-3 and no device bypass the whole circuit with a tone whose second to fourth harmonics fall in band reads 85.98 dB at tt and 85.85 dB at ss_cold. It was not run at ss_hot and ff_cold at this setting, where a record takes 157 to 167 CPU minutes on this host.
   * - dac_spur_yield
     - The DAC's static spur at 0.021 % per resistor has a 99th percentile of −83.0 dBc against −85 dBc over 200 draws (``make dac-spur``). About 0.017 % is needed, 1.6 times the element area.
   * - model_adder_knee
     - At ss_cold the adder's output stalls on the characterisation's slow ramp in two of five samples, so the model's fit of the adder's loss near its limit misses a point by 57 and 87 % there. In an earlier set of draws a sag of the adder's output common mode on that ramp was traced to its common-mode refresh switches, which sit near threshold with an output at a rail. Low-threshold switches fix that sag but push the whole circuit past its iteration budget at ff_cold (failure notes 34 and 35).

int2, the adder, the comparators, the DAC and the clock generator are not drawn, and their wire loads are estimates.

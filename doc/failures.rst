=======================
rudder-sigma failures
=======================

Each design failure met so far is noted here with its cause and its fix.

1. Junction areas read as zero
==============================

The bias, clock generator, DAC and ladder netlists gave ``ad=0.232p`` and ``pd=2.18u``. The kit sets ``.option scale=1.0u``, which scales these values again, so every junction in those blocks vanished (an nfet of w=4 read 1.55 fF of drain capacitance against 2.80 fF). The values are now plain µm² and µm.

2. Out-of-band tones scored as signal
=====================================

``spectrum.sndr_db`` tested the signal bin with ``not A and B``, which Python reads as ``(not A) and B``, so a tone above the band passed the check. The condition is now parenthesized, and pytest cases with tones below and above the band must fail.

3. int1 latched with its output near VSS in reset at ss_cold
============================================================

In reset the feedback factor is near one, and at ss_cold the first stage had a second operating point in which the input pair was cut off and leakage of the loads held both first-stage outputs high. Two small sinks (nfet w=4 l=4, 1.25 µA) on the first-stage outputs remove that state.

4. int2's bank could not be 11 pF in the shared unit
====================================================

With C2 built from int1's MIM unit and every binary weight a whole number of units, C2 could only be 7.0 or 14.0 pF, not the 11 pF of the first sizing. C2 now equals C1 (14.0 pF, the same bank), and the adder weight c2 and the resonator resistors were refitted to the same loop coefficients: c2 = 1.80 for c2·k1·k2 = 0.14, and Rg = 537 kΩ for (ω0·Ts)² = 0.0058. int2 then swings 0.70 of the output code, below the 0.78 of the first sizing.

5. A folded cascode alone could not reach 60 dB into the resonator
==================================================================

int2 drives the 537 kΩ resonator pair as well as its own feedback network. A single folded-cascode stage within 60 µA would need about 1.45 mS of input gm for 60 dB there. int2's OTA is a folded-cascode stage followed by a common-source stage with Miller compensation, which reaches 84 dB.

6. ngspice log lines with figure names read as errors
=====================================================

The bench runner treated any log line holding the word "error" as a failed simulation, so a figure such as ``rc2_error_pct = 0.75`` voided the run. Lines of the form ``name = number`` are now read only as figures.

7. The quantizer ramp read a comparator high and then low again
===============================================================

At ss_cold, comparators 2 and 3 read one ramp step (0.8 mV) high and then low again at their thresholds, and the ramp bench stopped with an error. One step of dither at the threshold is the comparator's resolution, not a fault. The bench now takes the middle of the band between the first level read high and the last read low, and counts half the band in the error.

8. The whole circuit took 11.6 s of CPU a cycle
===============================================

The first 20-cycle run of the whole circuit took 11.6 s a cycle at tt, which would put the sine run past three hours. XSPICE lowers the truncation tolerance to 1 whenever the deck holds an A device, and the calibration logic is one. Setting ``xtrtol`` back to ngspice's default of 7, with the trapezoidal method and device bypass, brought the same run to about 3.5 to 4.5 s a cycle. The quantizer thresholds moved by at most one ramp step (0.013 unit) under the faster options.

9. The calibration left int1 7% slow and split it from int2
===========================================================

The first calibration at tt loaded code 18 with taps placed for nominal capacitance, and with taps moved to load the nominal code (26), int1's time constant at 10 kHz read +7.0% and int2's +2.0%. int1's summing node is loaded by Rin, the DAC and the resonator (about 19.5 kΩ together), so against its 12 MHz OTA the integrator's loop gain is only about 20 and its gain reads about 5% low at every in-band frequency. int2 has no such load and reads within 0.6%. In calibration Rin is parked, so the search sees only part of that error. The taps were set from the whole circuit at tt to put int1 on nominal (±154.5 mV per side, code 20), and int2's R2 was raised by 4.9% to 167.8 kΩ so that it is nominal at int1's code. The trim bench then read +0.16% and −0.20% at tt. The spread of OTA1's bandwidth over the corners (9.7 to 15 MHz) stays in the trim budget.

10. The trim misses at the slow corners (first attempt)
=======================================================

The CI run with five mismatch samples a corner read rc1_trim from 0.3 to 1.4% at tt and from −1.9 to 1.3% at ff_cold, but 4.3 to 7.4% at ss_cold and 4.1 to 8.8% at ss_hot, with rc2_trim 2.0 to 6.8% there. At ss_hot the search loaded codes 0 to 3, so the bank's lowest code is reached: the taps that put tt on nominal moved every corner down by about five half steps, which the bank's range did not allow for. The slow corners also read slow where the bank was not at its end (ss_cold, codes 5 to 7), so part of the error is a calibration that reads int1 differently at the slow corners than the 10 kHz gain does, most likely OTA1's lower bandwidth there and its settling in the calibration window. Not yet fixed: the bank's fixed part must drop by about six half steps, and the difference between the calibration's view of int1 (Rin parked) and the conversion's (Rin on the summing node) must be removed or budgeted. The rows stay open.

11. The whole circuit overloads on the −6 dBFS sine (first attempt)
===================================================================

The first whole-circuit sine run at tt (CI run of this landing, 1,126 cycles in 87 minutes) read 25.2 dB SNDR. A quarter of the output codes sit at ±7, and the spectrum is within 10 to 30 dB of the tone from about 100 kHz up, so the loop leaves its linear range with the tone, while the top run's DC inputs (−0.6, 0, +0.45 FS) converted to within 0.18% FS with the output toggling between two adjacent levels. The calibration in the sine run also loaded code 14 against 20 in the trim bench at the same corner. The cause is not found yet. The next runs to make are the loop model with the adder, int2 and resonator as built (c1 = 0.97, c2 = 1.82, α = 1.27 and R2 = 167.8 kΩ) at −6 dBFS, and a short whole-circuit run with a step of 0.5 FS that saves v1, v2 and y, to see which block clips first.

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

11. The whole circuit overloads on the −6 dBFS sine
===================================================

The first whole-circuit sine run at tt (CI run of the first whole-circuit landing, 1,126 cycles in 87 minutes) read 25.2 dB SNDR. A quarter of the output codes sit at ±7, and the spectrum is within 10 to 30 dB of the tone from about 100 kHz up, so the loop leaves its linear range with the tone, while the top run's DC inputs (−0.6, 0, +0.45 FS) converted to within 0.18% FS with the output toggling between two adjacent levels. The calibration in the sine run also loaded code 14 against 20 in the trim bench at the same corner. The loop model with the blocks as built converted the same tone at 83 dB, so the cause was looked for in the bench.

The cause was the sine bench's clock. It was an XSPICE filesource table, which sets no breakpoints, so with a 20 ns maximum step an edge could be spread over a whole time step and the non-overlapping phases, the strobe and the logic clock lost their order. Three 76 µs runs at tt with the same tone from 20 µs and v1, v2 and y saved show it: with a pulse source the calibration loads code 20 and the output follows the tone between levels 1 and 6 with y within ±0.35 V; with the filesource table it loads code 16 and the output jumps across all eight levels with y reaching 1.8 V; with the same jittered edges written as a PWL source, which puts a breakpoint on every corner, the run matches the pulse source. The clock is now a PWL source from ``benches/make_clock.py``. The next sine run read 77.62 dB (note 13).


12. The calibration read int1 through its reset switches (second attempt)
=========================================================================

Single search trials at a fixed code, with v1, v2 and the adder output saved at the strobe, were compared over the corners. The DAC is forced through both reset periods, so its current flows through int1's reset switches, and the drop across them stays on C1 when they open, a head start on the trial's ramp. int2 is held in reset through the search, so v1 drives R2 into int2's reset switches and leaves v1·Ron/R2 on v2, which the adder adds through its c2 branch. The w=4 switches measure about 0.57 kΩ at tt and 1.95 kΩ at ss_cold. The following table gives both terms and the adder level at the code that puts int1 on nominal at 10 kHz, the level every corner should present to the taps.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - head start on v1 at w=4 (mV)
     - 5.5
     - 18.8
     - 10.1
     - 3.2
   * - v2 against v1 at w=4 (%)
     - 0.34
     - 1.15
     - 0.61
     - 0.21
   * - adder level at nominal, w=4 (mV)
     - 315.5
     - 326.2
     - 318.5
     - 315.1
   * - adder level at nominal, wide switches (mV)
     - 311.6
     - 312.1
     - 310.8
     - 312.5

The window from reset release to the adder's sample is 935.0 ns at every corner, and the DAC line has settled because the force is released only after the sample. OTA1's summing-node error at the end of the window moves only from 7.2 mV (ff_cold) to 11.0 mV (ss_hot). An input of 0.225 V a side moves v1 at the sample by 0.04 mV through the calibration gates. The code loaded at tt and ss_cold does not depend on whether the bench clock starts high or low.

Gain sweeps over fixed codes showed a second cause. The codes that put int1 on nominal were −2.7 (ss_hot), 2.0 (ss_cold), 19.9 (tt) and 54.4 (ff_cold), a capacitance range of 1.93 against the bank's 1.97, and each five-bit search saturates at its ends.

The reset switches are now eight times wider (int1 nfet w=32 and pfet w=64, int2 nfet w=32 and pfet w=16, because w=64 in int2 cost 4.6° of pm_int2_cm at ff_cold), the banks are 102 + 2·code units (int1) and 103 + 2·code units (int2) of a 6.44 µm MIM unit of 86.9 fF, and the taps are at ±153.75 mV per side. The following table gives each attempt with the trim bench figures at tt, ss_cold, ss_hot and ff_cold without mismatch.

.. list-table::
   :header-rows: 1

   * - Change
     - Codes
     - rc1_trim (%)
     - rc2_trim (%)
   * - as landed (ss_hot and ff_cold from the CI run)
     - 20, 4, 0 to 3, 52 to 56
     - 0.16, 2.90, 4.1 to 8.8, −1.9 to 1.3
     - −0.20, 1.88, 2.0 to 6.8, −0.7 to 2.8
   * - reset switches in both integrators 8 times wider
     - trials only, ss_hot still below code 0
     -
     -
   * - bank of 102 + 2·code units of 86.9 fF, taps at ±153.75 mV
     - 26, 8, 4, 56
     - 0.75, −1.90, −1.60, −0.65
     - 0.42, −3.09, −3.86, 0.65
   * - int2's fixed part 103 units
     - 26, 8, 4, 56
     - 0.75, −1.90, −1.60, −0.65
     - 1.07, −2.27, −2.99, 1.12
   * - int2's reset pfets back to w=16
     - 26, 10, 4, 56
     - 0.75, 1.27, −1.60, −0.65
     - 1.07, 1.00, −2.99, 1.12

With five mismatch samples at ss_hot the codes were 4 to 5, rc1_trim −1.59 to 0.21 % and rc2_trim −3.03 to −1.26 %. The two searches usually agree, so the loaded code moves in steps of two half steps, 3.6 % of RC at ss_hot. int2 reads faster than int1 at the slow corners because int1's finite-gain error follows OTA1's bandwidth. The bank now spans 0.63 to 1.41 of 14.0 pF rather than the plan's 0.72 to 1.42.


13. An in-band floor from the comparators' settling time
========================================================

With the clock repaired, the sine run at tt read 77.62 dB. Above 100 kHz its spectrum lies within 3 dB of the loop model's, but the in-band bins sit at −84 to −91 dBc against −97 to −114 dBc in the model, a flat floor that no coefficient error of the model reproduces. A fit of y against v1, v2, the previous y and the previous code over 170 periods of a dev run gave c1 = 0.479, c2 = 0.905 at half scale, β = 0.9999 and α = 1.265 with a residual of 0.005 unit, so the adder works as designed. The DAC edges, however, followed the strobe by 1.43 to 3.04 ns with 0.36 ns rms in a 40 µs run, because each set-reset latch settles later the closer its input is to the threshold. In the model, random DAC edge timing of 300 to 500 ps rms gives 80 to 77 dB, which matches the floor.

Each comparator now holds its decision in a retiming latch. The first cut opened it on p1d, about 20 ns after the strobe, and a 40 µs run showed the DAC edges 17.4 to 24.1 ns after the strobe (2.2 ns rms): p1d comes from an RC ramp of about 30 ns crossing an inverter threshold, and where that crossing falls moves with the simulator's time step. The latch now opens on ret, the strobe delayed by six inverters of full-swing edges in the clock generator, and the same run put every DAC edge 6.16 to 6.58 ns after the strobe (0.11 ns rms), with the calibration unchanged (60.1 cycles). The latch adds about 4 ns of loop delay. In the loop model 11 ns of extra delay moved the out-of-band gain by less than 0.02 at the typical and slow-hot line RC, and 100 ps rms of random edge timing cost 0.8 dB. The sine run of the next clean-clone `.ci/run` read 84.99 dB at tt.


14. The model agreement read 27.7 % at slow-hot
===============================================

In the clean-clone CI run the top bench's post script ran the loop model with the drawn capacitors at the loaded code. At ss_hot the calibration loads code 4, whose drawn C1 is 0.7 of nominal, so the model's int1 ran 1.4 times too fast while the transistors, with their resistors and capacitors high at that corner, sat on nominal. The post script now scales both integrators by the corner factor that puts the loaded code on nominal. Run again on the same records it reads 0.22 % at tt and 0.45 % at ss_cold and ss_hot.


15. The whole-circuit runs outgrow the two-hour CI run
======================================================

With every clock edge a breakpoint and the retiming latches added, the whole circuit took about 6 s of CPU a cycle with eight simulations sharing the machine. In the clean-clone CI run the sine run took 107 minutes against its 110-minute limit and the top run at ff_cold did not finish in 100 minutes, and the planted faults run after the benches. The sine run's limit is now 80 minutes and the top runs' 75 minutes, so a CI run ends within two hours, and the sine row (84.99 dB in that run) and the top rows at ff_cold stand open. Not fixed: the circuit must simulate faster, for example with fewer edges a cycle in the clock generator and comparators.


16. Looser tolerances and a lighter clock generator do not shorten the runs
===========================================================================

To bring the sine run (1,126 cycles) and the top run at ff_cold inside a two-hour CI run, the first 20 cycles after reset release (the sine bench's deck stopped at 8.25 µs, ``signoff sim`` on 2026-12-23) were profiled and run again with other simulator settings, eight at a time. At tt that run took 24,773 Newton iterations over 3,745 accepted and 1,280 rejected time points, with 72 % of its CPU time in loading the devices. About 146 time points fall in each cycle, nearly all within 15 ns after each clock edge.

- Settings, as iterations of the same run: itl4 = 40, abstol = 1e-10, vntol = 1e-5 and device bypass off changed little; gear took 38,531; trtol = 14 took 19,113 and reltol = 2e-3 18,901; chgtol = 1e-13 took 17,684, 1e-12 11,422 and 1e-11 9,150. Whole sine runs at tt read 79.87 dB with chgtol = 1e-13 and 55.64 dB with 1e-12, against 84.99 dB with the defaults. The charge tolerance that shortens the run costs the accuracy that the row needs, so the defaults stay.
- The clock generator: alone it took 21,899 iterations in the same 20 cycles at tt and 55,913 at ff_cold, close to the whole circuit's 24,773 and 56,448. The whole circuit driven by ideal clock phases with 0.2 ns edges still took 22,548 at tt, so the comparators, the DAC and the adder's switches set the time step as much as the clock generator does. At ff_cold the clock generator spends about 430 iterations a cycle where its 20 ns RC ramp crosses the inverter threshold. A longer-channel inverter there, the late-phase NAND with p1 at the bottom of its stack and a reset switch on the ramp cut the clock generator alone from 52,081 to 40,152 iterations at ff_cold, but the whole circuit only from 56,448 to 54,383. None of them was kept.

Not fixed: at the accuracy that the sine row needs, the sine run took 107 minutes in the clean-clone CI run and the top run at ff_cold more than 100, and no setting or clock generator change measured here shortens either by the third or more that a two-hour CI run with the planted faults needs. Those rows stand open.


17. Stack nodes driven past the rails at ff_cold
================================================

A scan of every node over eight cycles of the whole circuit at ff_cold (1.9 V, ``signoff sim`` on 2026-12-23) found two stack nodes that gate coupling drives past the rails while both of their transistors are off: the node between the two nfets of the clock generator's late-phase NAND reaches −0.45 V when p1r falls, and the node between the first two pfets of DAC element 0's three-input NOR reaches 2.33 V, 0.43 V above VDD, when t0 rises while force_p holds the second pfet off in a calibration trial. Each forward-biases a junction for a few nanoseconds. Not fixed yet; the NAND with p1 at the bottom of its stack was run only for its iteration count (the note above), and its node voltage was not read.


18. int2's common-mode margin at slow-hot with RC low
=====================================================

At the crossing of slow transistors at 85 °C and 1.7 V with res and cap low (``signoff sim benches/crossings.toml stability --corner ss_hot_rc_low``, 2026-12-23), int2's common-mode loop had 51.1° of phase margin at the bank's top code, against the specification's 55°. A larger sense capacitor (50 fF to 240 fF) gained only 3.8°, because the pole that costs the phase sits at the CMFB mirror's diode node, loaded by top sources four times its width. The CMFB now runs at twice the current into a 1:2 mirror, and the margin is 60.6° there and at least 68° at every sign-off corner.


19. The DAC's static spur misses −85 dBc in a few draws in a hundred
====================================================================

``make dac-spur`` (2026-12-23) ran the loop model with drawn blocks at code 20 and 200 seeded element draws at each sigma, a −6 dBFS tone at 15.7 kHz in 32,768 samples. With matched elements the largest in-band bin outside the tone is −99.6 dBc. At 0.021 % per resistor the median spur is −91.4 dBc, the 99th percentile −83.0 dBc and the worst −82.0 dBc, with 11 draws above −85 dBc. At 0.022 %, the drawn resistor's coefficient, they are −90.8, −82.3 and −80.1 dBc, with 14 draws above. The plan's sizing holds the median, not the tail. A 99th percentile at −85 dBc needs about 0.017 % per resistor, 1.6 times the element area (about 0.25 mm² more DAC), or element shuffling. Not fixed. It stands in the pending list.


20. A doubled truncation tolerance costs 4 dB of SNDR
=====================================================

With ``xtrtol`` at 14 instead of 7, the first 20 cycles after reset release took 23 % fewer Newton iterations and gave the same codes for 83 cycles. A whole sine run at tt with that setting (``signoff sim`` on 2026-12-23, the circuit before the leaner comparator) read 80.88 dB, against 84.99 dB at 7 in the clean-clone CI run of the same circuit, with the same code (26) and calibration time (60.1 cycles). The tolerance stays at 7.


21. The leaner comparator's first cuts
======================================

The comparator went from 63 to 37 MOSFETs and the clock generator from 72 to 30 (``signoff sim`` runs of quantizer_ramp, cpu and trim on 2026-12-23). Four cuts failed on the way.

- The retiming strobe 3 ns after the clock edge let the outputs switch on partial decisions. Once the strobe waits for the hold switches, the StrongARM fires on the hold capacitors alone, which have lost about 80 mV of common mode to switch charge and the strobe kick, and it needed up to 4 ns even at 0.5 unit. The inner-node reset pfets were removed, which lets the latch resolve about 1 ns sooner, and ret moved to about 5 ns.
- Set stacks with the StrongARM output on top repeated the previous decision near threshold, because the output's gate faced a node that ret swung rail to rail and that kick decided the latch. The output now drives the bottom device.
- An inverter squaring ret after its slow ramp moved the edge by up to 0.5 ns from cycle to cycle at tt, wherever the time step fell. A NOR with p1b follows the ramp smoothly instead.
- The node scan first ran with the ramp deck's loose truncation tolerance (trtol 10), and 1 ns steps across the output flip put a set-stack node 0.5 V above VDD. With the default tolerance the worst node is 0.075 V past a rail, so the phase deck keeps the default.


22. A trim sample left int2 at a rail
=====================================

The 30-sample trim run at ss_hot (``signoff sim signoff/rudder_sigma.toml trim --corner ss_hot --samples 30``, 2026-12-23) read an rc2 error of 765.8 % in sample 24. Its gain deck had found no DC solution by gmin or source stepping, and the transient start that ngspice falls back on held the servo inductors open, so int2 sat with v2p at 0.08 V and v2n at 1.64 V. The gain deck now sets v1 and v2 to VCM with .nodeset, and the same sample converges at once to 2.17 µs, the value of the other samples.


23. Stack fixes in the DAC and the adder save no iterations
===========================================================

The DAC's force gates and the adder's control gates were reordered so that each inner stack node has a path to a rail, and four low-threshold clamps from the adder outputs to VCM held yn above VSS at the adder's limit (scratch decks and ``signoff sim`` runs on 2026-12-23). At ff_cold with ideal phases the worst adder node fell from 181.5 mV to 36.1 mV above VDD and the worst DAC node from −230.2 mV to −9.3 mV, and the block iterations fell by 3 to 6 %. In the whole circuit the same 20 periods after reset release took 47,567 iterations against 45,440, with 16 more MOSFETs, and the clamps lowered β from 0.99939 to 0.99924 at tt and from 0.99886 to 0.99833 at ss_hot. The excursions do not set the iteration count at ff_cold, so these changes were not kept. Only the larger CMFB refresh capacitors of the same work are in the adder (note 24). The DAC and adder stack nodes stay as measured in note 17, and yn still reaches about −46 mV at the adder's limit at tt.


24. The adder's common mode at an early reset release
=====================================================

With hold high from power-up at ss_cold, the adder's output common mode stayed about 750 mV high for three periods and shrank by 0.73 a period, because the 3 µm refresh capacitors share little charge with the 5 µm sense capacitors. With reset released as a 0.5 µs supply ramp ends, the first calibration decision came with the common mode 211 mV high, and the calibration still loaded the right code. Refresh capacitors equal to the sense capacitors bring the error to about 21 mV at ss_cold and 24 mV at ff_cold at the first decision, and the startup bench holds that case with its own rows. A 7 µm capacitor settled faster but doubles again the load that joins the outputs next to the strobe, so it was not used.


25. The model agreement at slow-hot with int1 drawn
===================================================

In the clean-clone CI run of 2026-12-23 the model agreement read 2.009 % FS at ss_hot, against 0.45 % with int1 on its schematic in earlier runs and 0.446 % at ff_cold in this one. The top bench's post script builds its model from the loaded trim code. With the drawn int1 the calibration loads code 1 to 3 at ss_hot (trim bench), next to the end of the bank, where that inference has least to go on. Not fixed. The model from the block simulations (design review R25) replaces that inference, and the row stands in the pending list until then.


26. A short non-overlap gap put a third harmonic in the sine run
================================================================

After the leaner clock generator the sine run at tt read 72.07 dB, with a tone near −75 dB a bin at bin 15, the third harmonic. Runs of a single comparator and the DAC with its input held 0.0003 to 1 unit from a threshold (scratch deck, 2026-12-23) showed no output glitch and no decision late enough to matter, so the retiming was not the cause. The clock generator's phases, loaded with 300 fF, left 1.36 ns between one phase falling and the other rising, against 2.28 ns in the earlier clock generator. An RC of 0.5 ns in each NAND's phase input (2.04 ns) gave 82.91 dB with the harmonic at −86 dB a bin, and an RC of 1.5 ns (3.06 ns) gave 81.26 dB (``signoff sim`` sine runs at tt). Which switches overlapped was not isolated. The kit RC costs 1133.5 Newton iterations a cycle at ff_cold, over the 1.0 million device-evaluation row, and a long phase-input nfet at l = 0.5 with w = 2 or w = 1 costs 995.2 and 1101.5. The clock generator keeps l = 1 and w = 2 (a 2.24 ns gap), at 985.8 iterations a cycle at ff_cold and 649.3 at tt, and its sine run read 78.58 dB. The spread of 78.6 to 82.9 dB over the three wider gaps is of the order of the scatter of a 1024-sample record with 16 bins in band.


27. The model started conversion from the wrong DAC level
=========================================================

With the model from the block simulations at the loaded code (top bench at ss_hot, 2026-12-23), model_agreement still read 2.009 % FS. In the decision period at the end of calibration the adder shows int1 at the end of the last trial, about +5.7 units, so the DAC follows code +5 through the release period, while the model's release state held it at −1 unit. The DAC lines (1.18 µs at ss_hot) carry that current into conversion, and with −0.6 FS at the input the transistors overloaded for about 60 periods. The model's release state now takes the level from its own last trial. On the transistor records of the earlier CI run, with the model of that time, that read 0.446, 0.446, 0.670 and 0.000 % FS at tt, ss_cold, ss_hot and ff_cold (scratch runs), but in the clean-clone CI run of 2026-12-23, 23:45 UTC, with the adder's loss near its limit in the model (note 28) and the wider clock gap, it read 0.223, 0.893, 1.786 and 0.000 % FS. The model and the transistors leave the overload after release at different periods, so the row stays missed at ss_hot. The overload itself stays in the design and is listed as release_overload.


28. The model's adder clipped without loss below its limit
==========================================================

After a 0.75 FS step from the release state at ss_cold, the transistors cycled four times with y near 24 units and left overload at period 104, while a model with a plain clip at the adder's limit was still cycling at period 205 (scratch step deck from top.sp and model runs, 2026-12-23). Ramps of the adder alone showed that its OTA loses gain well before the hard limit, so its virtual ground moves by an error that the top plates lose at every reset. With that loss the model leaves overload at period 115 and settles at 0.7479 FS against 0.7445 FS. A clip that keeps a third of the excess on CF but loses nothing below the limit still cycled, and the fast-cold shape of the loss recovered more slowly than the transistors, so the model takes the shape of tt and ss_cold. The DC range moves by a few percent with the exact form of the loss, because a limit cycle and the settled state coexist near its edge.


29. The adder's loop-gain deck found a false operating point
============================================================

At ss_hot sample 3 the characterisation's adder loop-gain deck settled with vbn at −0.73 V and the CMFB gate at −47 V, so its 0 dB measure failed and the model bench exited. The deck's ideal common-mode loop now has its drive clamped to the rails, which gives a valid point (46.7 dB of loop gain). The stability bench at tt reads the same 92.87° and 88.74° as before.


30. The DAC carried the last calibration decision into conversion
=================================================================

In the release period at the end of calibration the DAC followed the last decision, int1 near the end of its trial, about +5 units, and the DAC lines (1.18 µs at ss_hot) carried that current into the first conversion periods. With −0.6 FS at the input the transistors overloaded for about 60 periods at ss_hot, dc_transfer read 1.964 % FS there and model_agreement 1.786 % FS, because the model and the transistors left that overload at different periods (CI run of 2026-12-23, 23:45 UTC). The logic now raises both DAC forces in the release period, and element 4's gate leaves that element down when both are high, so the DAC sits at +1 unit (elements 0 to 3 up) with the same MOSFET count. The search is unchanged and loads the same codes. With only this change the top bench read dc_transfer 0.134, 0.402, 0.268 % FS and model_agreement 0.223, 0.223, 0.446 % FS at tt, ss_cold and ss_hot (``signoff sim`` runs on 2026-12-24, codes 20, 6 and 0).


31. The loop held a limit cycle at −3 dBFS at slow-hot
=====================================================

At ss_hot the whole-circuit calibration of the nominal die loads code 0, where int1's time constant is 3.6 % short and int2's 5.8 % (top bench characterisation), while the trim bench's five mismatch samples load codes 1 to 3. At that code a DC input of ±0.707 FS from the release state kept the transistors in a limit cycle, thirteen periods at a full-scale code and five away from it, for the whole 220-period record (scratch deck from top.sp, 2026-12-24), and the model with the same block values stayed in it for 4096 periods. The model bench did not see it, because it runs at the code nearest the nominal time constant, not at the code the search loads. Once the quantizer saturates, the adder's output runs past the quantizer's range and the error branch feeds that excess back as quantization error in the next period, which keeps the loop overloaded. The logic now counts full-scale codes in conversion from the top and bottom comparators, and after eight in a row it holds the adder's error branch at zero for two periods, which resets CF and lets the second-order loop recover. In the same deck the transistors then left overload after about 35 periods at +0.707 FS and 38 at −0.707 FS, with the mean of periods 32 to 160 within 0.06 % FS of the input, and the model leaves it after 12 periods at every corner's loaded code. In the model without noise at the four corners' loaded codes, tones of 0.707 and 0.75 FS never gave two full-scale codes in a row (scratch runs), so the clear stays off in normal use.


32. The nominal die at slow-hot trimmed int2 outside the row
============================================================

The trim rows run on five mismatch samples a corner, which loaded codes 1 to 3 at ss_hot. The trim bench on the nominal die at ss_hot (``signoff sim`` with no samples, 2026-12-24) loaded code 0 and read rc1 −3.82 % and rc2 −5.81 %, against ±5 %, and the top bench's calibration loaded the same code. Each five-bit search kept a bit only while its trial stayed below the target, so it ended up to one step low, and the sum of the two searches read up to two half steps, about 4 %, short. int2's time constant also sits about 2 % below int1's at ss_hot, against 1 % above at ff_cold.

A first attempt with four precharge periods instead of two moved the nominal die to code 2 (rc1 +0.14 %, rc2 −2.17 %), but left every sample's code unchanged, so it only moved that die off a decision edge and was not kept.

For the second attempt the adder level and the middle comparator's decision were saved at every strobe of the nominal die's calibration at the four corners. Against the code that puts int1 on nominal (from rc1 at the loaded code), the adder level at that code was 308.6 mV across at ss_hot and 311.7 to 312.8 mV elsewhere, and a search step is 3.8 % of C1 at ss_hot against 2.0 % at ff_cold. A fixed tap with half a step added can therefore only round at one corner. At ss_hot the level at code 1 (308.4 and 309.0 mV across) was 0.4 to 0.6 % past the taps (307.1 mV), yet both strobes read it as enough capacitance, so both searches stopped at 0. The logic now sets the bank half a step below each trial, so a bit is kept while the trial is less than half a step above the target, and each search rounds at every corner. The taps moved from ±153.75 to ±154.5 mV per side, near the level at the nominal code. With both changes the nominal die loads codes 20, 6, 2 and 50 at tt, ss_cold, ss_hot and ff_cold, with rc1 −0.60, −0.12, +0.14 and +0.16 % and rc2 −1.81, −1.20, −2.17 and +1.33 %. Over five mismatch samples a corner rc1 reads −0.13 to 3.89 % and rc2 −2.22 to 2.31 % (``signoff sim`` runs on 2026-12-24 with the adder before note 34), against −1.93 to 1.78 % and −4.04 to 1.37 % before. The calibration still takes 60.6 cycles. The logic bench now runs every pair of targets in half steps.


33. A slow ramp in place of the adder's fast limit ramp
=======================================================

To fit the adder's loss near its limit at each corner and sample, a first deck replaced the fast upper ramp with a slow one into the limit, every element low and v1 negative. At ss_cold sample 3 the output common mode sagged during the long stay near the limit, and y_max fell from 1.464 V to 1.167 V, while ff_cold sample 5 gave only three points on the knee. The deck keeps both fast ramps for the limits and adds a slow ramp after them, with four elements high, v1 positive and smaller steps through the knee. A line fitted once to the points below half the limit took up the knee's tail and biased the width by 0.5 to 1.7 % on synthetic points, so the tail is now taken off those points and both are fitted again.


34. The adder's common-mode refresh switches sit near threshold at slow-cold
============================================================================

At ss_cold sample 3 the slow ramp of the characterisation's adder deck took yn to 0 V, and y then fell back from 1.30 V to 1.08 V while the virtual-ground error rose, so no knee was fitted there. In the same deck with the adder's nodes saved (scratch runs, 2026-12-24), yn at 0 V made the refresh capacitor's plate scn step by 0.88 V each phase, which lifted sbn to 1.66 V at the start of phi2. xsd, which returns sbn to vbn, has vbn (0.77 V) on its source, and in that sample its threshold with body bias was 0.97 V against 0.93 V of gate drive (0.86 V for xsc on the other side). sbn ended phi2 near 1.49 V instead of 0.77 V, and in phi1 that charge moved cm from 0.14 V below the output common mode to 0.23 V above it. The sinks then pulled yp down and the output common mode fell from 0.90 V to 0.56 V. Sample 1 showed the same to a lesser degree, with sbn at 1.38 V, a fast-ramp limit of 1.597 V and a knee misfit of 19.8 %. With the four switches to vbn and cm made lvt at l = 0.35 µm like the other mid-rail switches, with the same MOSFET count, sbn stays at vbn, the output common mode is still 0.84 V at the top of the ramp, and sample 3 fitted ten points with a width of 0.0895 and an error of 0.0736 of its 1.676 V limit (misfit 3.4 %). At tt, ss_cold, ss_hot and ff_cold the stability bench's loop gains were unchanged and its margins moved by at most 0.02°. At the same corners adder_check's coefficients and β moved by at most 0.002 % and its settling time by at most 0.05 ns, and its output common-mode error fell from 9.97 to 2.04 mV at ss_cold and rose by at most 1.3 mV elsewhere. The knee fits at ss_hot and ff_cold moved by less than 0.003 of the limit. The kit draws the lvt device's mismatch in a different order, so every later device of a sample, the adder's capacitors included, took a new draw. adder_loop_db follows the capacitors' mismatch in the loop-gain deck and spans 47 to 68 dB in each set of five samples. With the mismatch of the adder's later devices and of the quantizer taken out, the old and new switches read the same loop gain in each of the five samples at ss_cold (59.0 to 59.8 dB).

That change was not kept. With it and the calibration change of note 32, the whole circuit took 998.0 Newton iterations a cycle at ff_cold, 1.004 million device evaluations against the 1.0 of device_evals_ff_cold (CI run of 2026-12-24, 07:34 UTC), against 989.0 with the calibration change alone and 971.4 before both. The same switches at l = 0.15 and 0.5 µm, or lvt on the vbn side only, read 995.1 to 1039.8 (cpu bench, ``signoff sim`` runs on 2026-12-24), so the count moves by a few percent with any change near these switches and none of the variants fitted under the row. The switches stay regular nfets, and the adder can still pump cm while an output sits at a rail, for at most the eight full-scale periods before the overload clear in the loop. The item stays open as model_adder_knee in ``signoff/pending``, after three recorded attempts (the two decks of note 33 and this one), until the whole circuit's iteration count leaves room for the lvt switches.


35. The retiming delay was set by an ideal capacitor
====================================================

crd, the 90 fF capacitor from rdb to VSS that sets the delay of ret with the long nfet xrd1n, was a plain SPICE capacitor, against the specification's rule that resistors and capacitors are the kit's where it has them. No bench or test looked at the kinds of element in the blocks. ``tests/test_elements.py`` now fails on any plain R, C or L in ``ip/`` other than the estimated wire loads (cw_) and int2's plate coupling.

A MIM of 90.0 fF at typical (w = 7.35, l = 5.85) left tt unchanged, but the cap corners moved ret after the strobe from 3.24 to 2.98 ns at ff_cold and from 6.08 to 6.73 ns at ss_cold, and the whole circuit took 1.040 million device evaluations a cycle at ff_cold, against the 1.0 of device_evals_ff_cold (quantizer ramp and cpu benches, ``signoff sim`` runs on 2026-12-25). The ideal capacitor at the MIM's 77.8 fF of that corner read 1.018 million, and it read 0.995 million at 90 fF in the CI run of 2026-12-24, 08:46 UTC.

xcrd is now an nfet gate capacitor (w = l = 3.4 µm), 90.2 fF between 0.9 and 1.8 V at tt. Its oxide tracks the long nfet's, so ret stays within 0.21 ns of its place: 5.00, 5.87 and 3.26 ns after the strobe at tt, ss_cold and ff_cold, against 5.01, 6.08 and 3.24 ns with the ideal capacitor. The whole circuit takes 0.650 million device evaluations a cycle at tt (645.6 iterations, 1007 MOSFETs) and 0.989 million at ff_cold. Near VSS the gate capacitor is depleted and holds far less charge, so the fall of p1 kicks rdb to −0.17 V, against −0.07 V before, and rdb is now the worst node of the quantizer ramp at ss_cold and ff_cold (node_excursion 0.168 and 0.166 V, against 0.116 and 0.079 V, limit 0.3 V). The quantizer ramp and cpu figures come from ``signoff sim`` runs on 2026-12-25.

The gate capacitor, like any kit device in the clock generator, takes a mismatch draw ahead of the blocks that follow the clock generator in each deck, so every later device of a mismatch sample took a new draw. In the new draws the characterisation's adder ramp at ss_cold stalls in samples 3 and 4 before it climbs to the limit, and their knee fits miss a point by 57 and 87 %, where sample 3 of the earlier draws gave no fit (note 34, model_adder_knee). The adder's nodes were not saved in these runs, so the stall was not traced to the common-mode sag of note 34. The lowest model SNDR over five samples at tt fell from 82.17 to 81.56 dB (sample 5), under the stretch row sndr_typical's 82 dB (model bench, ``signoff sim`` runs on 2026-12-25).


36. The DAC's element drivers put harmonics in band
====================================================

With a −6 dBFS tone at 12.5 kHz, whose second to fourth harmonics fall in the band, the whole circuit read 73.78 dB at ss_cold, under the specification's 78 dB, and 78.62 dB at tt. The sine row's tone (15.625 kHz) puts only its second and third harmonics in band, and the loop model carries no error of the DAC's transitions, so no row saw it. ``benches/harmonics.py`` runs the whole circuit with that tone over four 1024-period records a corner, each with its own clock jitter draw and input phase, and holds the signal over their mean noise and distortion, with int1's input noise added, at 78 dB (row harmonic_sndr of ``benches/harmonics.toml``, ``make harmonics``, outside CI). Its records read 73.35 to 74.32 dB at ss_cold and 77.94 to 80.96 dB at tt, with the second, third and fourth harmonics at −80.6, −75.7 and −82.5 dBc at ss_cold and −86.2, −81.8 and −83.6 dBc at tt (``signoff sim`` runs started on 2026-12-25 at 13:55 UTC; harmonics read over ±1 bin from the saved records).

Each element drove its two sides through different paths. Elements 0 and 1 drove the outn side from t through a NOR gate and the outp side one inverter later, elements 2 to 4 the outp side through a two-level gate and the outn side one inverter later, and elements 5 and 6 started from tb. In the comparator's retiming latch a set stack pulls one output down and the cross-coupled pfet then pulls the other up, so the falling output moves first. ``benches/dac_isi.py`` runs the clock generator, the quantizer and the DAC with the adder output stepped to a random code each period and the DAC outputs held at VCM, and fits each period's charge to each element's signed and unsigned change. At tt the elements' charges were delayed unequally, elements 2 to 4 by about 140 ps more than the others (a spread of 152.9 ps), and up to 167.9 ps of an element's charge followed its switching whichever the direction; at ss_cold 197.2 and 243.1 ps. In a thermometer DAC without rotation the first follows the code and the second |code change|. Added to the DAC of the ideal loop model at −6 dBFS, the two terms put the second and fourth harmonics at −83.7 and −85.5 dBc at tt and −80.2 and −82.3 dBc at ss_cold, near the whole circuit's, and cost 7.95 and 10.91 dB of the model's SNDR. They put the third harmonic below −98 dBc, so they do not account for the whole circuit's third.

Both sides of each element are now driven through the same gate, an OAI21 with its force inputs static in conversion, the outp side from tb and the outn side from t. A rising and a falling element then pass the same two edges in the sum of their sides, whatever the latch's and the gates' own rise and fall, and every element passes the same gates. The force decode keeps the same three forced levels. The spread now reads 55.0, 47.3, 54.0 and 80.1 ps at tt, ss_cold, ff_cold and ss_hot, the direction term 17.1, 12.0, 10.4 and 19.1 ps, and the model's loss 0.38, 0.27, 0.22 and 0.59 dB (``dac_isi``, ``signoff sim`` runs on 2026-12-25). ``tests/test_dac_drive.py`` fails if an element's two gates differ or do not both pass their input in conversion. The DAC has 36 more MOSFETs (1043 in the whole circuit), and the whole circuit took 938.9 Newton iterations a cycle at ff_cold, against 982.1 before, 0.979 million device evaluations against the 1.0 of device_evals_ff_cold (cpu bench, ``signoff sim`` run on 2026-12-25). harmonic_sndr then read 81.98 dB at tt and 77.47 dB at ss_cold, its records at ss_cold 77.03 to 79.09 dB and its harmonics there at −90.2, −79.4 and −84.0 dBc (``signoff sim`` runs started on 2026-12-25 at 14:58 UTC). The even harmonics fell as the model foretold. In the clean-clone CI run of 16:34 UTC every row held but device_evals_tt (0.658 million, 630.8 iterations a cycle at tt) and sine_sndr, whose run had not finished after its 80-minute limit, with 77.3 CPU minutes spent; three whole-circuit runs of the harmonic row at the lowest priority shared the host for about the first hour of it. The cpu bench counts calibration cycles, in which the DAC's gates are static. In the sine deck cut to 40 µs at tt (``signoff sim`` scratch runs on 2026-12-25), the 61 conversion cycles after 21 µs took 37214 Newton iterations against 38110 with the earlier drivers, 2.4 % fewer, so with 3.6 % more MOSFETs the device evaluations of conversion rose by about 1 %.

Every run of the row until then set trtol to 7, the setting of the other long runs, at which each T and DAC driver edge falls in about one time step. In 50 µs of the row's deck at ss_cold, fewer than one time point in ten fell inside an edge's 10 to 90 % swing at trtol 7, and the T edges came 6.995 to 7.650 ns after their CLK fall; at trtol 1 two to three points fell inside each swing and the edges came 7.204 to 7.414 ns after it, and at reltol 1e-4 without bypass 7.217 to 7.410 ns (``signoff sim`` scratch runs of 2026-12-25). Where the step lands moves the charge that the edge puts into int1, and dac_isi, at reltol 1e-4 without bypass, could not see that. ``benches/edge_numerics.py`` runs the clock generator, the quantizer and the DAC on the ideal loop's codes for the row's tone and reads the DAC's charge a period against that at dac_isi's numerics, in band. At trtol 7 the difference is −72.3, −77.4, −75.3 and −79.4 dBc at tt, ss_cold, ss_hot and ff_cold, its third harmonic −82.5 dBc at ss_cold; at trtol 1 it was −112.6, −114.5, −104.7 and −117.5 dBc (``signoff sim`` runs of 2026-12-26, before 16:00 UTC). The row moved to trtol 1, with the row edge_charge_error holding that difference at −100 dBc, and its Newton iterations doubled (199408 against 99668 in those 50 µs). It then read 76.28 dB at tt and 78.00 dB at ss_cold, with the third harmonic at −77.4 and −79.1 dBc (``signoff sim`` runs started on 2026-12-26 at 00:01 UTC). Those runs kept device bypass on. Bypass reuses a device's last evaluation while its terminal voltages and currents move by less than reltol of their value plus a small absolute tolerance, so at reltol 1e-3 it skips evaluations throughout the whole circuit; edge_numerics held only the DAC's charge and could not see it. With bypass off and trtol 1, reltol 1e-3 and the 20 ns step kept, the row reads 85.98 dB at tt, its records 89.07 to 92.74 dB and its harmonics at −97.1, −98.4 and −89.1 dBc, and 85.85 dB at ss_cold, its records 87.74 to 92.58 dB and its harmonics at −96.6, −97.2 and −89.1 dBc (``signoff sim`` runs started on 2026-12-26 at 16:18 UTC). edge_charge_error without bypass reads −121.0, −115.3, −113.9 and −121.0 dBc at tt, ss_cold, ss_hot and ff_cold (runs started between 16:21 and 17:42 UTC). A record took 157 to 167 CPU minutes, against about 110 to 120 with bypass, and up to 203 minutes of wall time with eight records and the DAC bench sharing the eight cores, so the per-record limit of harmonics.py rose from 230 to 400 minutes and the bench's from 240 to 420. The row now runs without bypass. ss_hot and ff_cold were not run at this setting.

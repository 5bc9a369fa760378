=============================
KISFAD design review of plan
=============================

1. Scope
========

The plan of the converter (blocks, ports, timing and budgets) was examined
before design by reviewers who had no part in it and were given only the
specification and the plan. Each finding below comes with the concrete case
that fails, its severity, the change made to the plan, and the bench or run
that covers it. A row whose cover belongs to a later step names that step and
stands in signoff/pending until it is built.

2. First review
===============

The first review worked ordinary operation, limits and mode changes, budgets,
and a general pass. Its findings are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A MOS-capacitor trim shifts the threshold by (dC/C)·I/gm, and I/gm
       grows about 2x from ss_cold to ff_hot and about 1.8x from flash
       comparator 1 to 15. Fifteen steps of at least 4 mV give 60 mV at the
       weakest point and 9 to 12 mV steps at the strongest, against the
       8 mV row.
     - high
     - Clocked tail sized to saturate and limit the integration current;
       trim unit set per comparator; ratio of largest to smallest step
       budgeted at 2.0; block budgets of 70 mV range at ss_cold and 7 mV
       step at ff_hot.
     - trim_sign and trim_flash benches at every corner; early trim
       figures of Step 1 in the design notes, Section 2
   * - R2
     - Dies whose searches missed were dropped from INL, DNL and SNDR, and a
       successive approximation always returns a code, so a miss could not
       be seen. At ss_cold the outer thresholds moved by 16 to 44 mV with
       cut-off aux devices.
     - high
     - Aux pair equal to the input pair on taps at the threshold; figures
       over all 16 dies; a miss flagged by an end-code trial on the far
       side; model offset sigma from the measured comparator sigma.
     - adc bench (Step 3); offset bench now
   * - R3
     - Chopper enabled on the phi_s edge, while only the previous sign is
       held: a -0.47 V sample followed by +0.47 V at ss_cold sends 81 to
       93 % of the sharing through the crossed pair, and code 26 comes out
       for 31. Near Nyquist nearly every sample is hit; no DC or ramp bench
       sees it.
     - high
     - Each chopper pair driven from the raw StrongARM outputs, on only
       while its own output is low and the other high; the SR latch feeds
       only the phi_f register.
     - fold bench, alternating full-scale and 1 LSB samples; convert bench,
       sine compared code for code; planted fault
       tests/faults/chopper_one_sign.patch
   * - R4
     - Five trials leave every positive threshold up to one step on one
       side and every negative one on the other: -0.51 LSB of DNL at code
       15 with an 8 mV step.
     - medium
     - Sixth trial comparing c with c+1, keeping the code nearer one half.
     - logic bench (search results against the placed thresholds, a quarter
       and three quarters of a step from them with noise of a quarter step);
       planted fault tests/faults/sixth_trial_farther.patch; adc bench dnl
       row (Step 3c)
   * - R5
     - Calibration ignored sleep: a cal_start in sleep counts frozen latches
       and drives every code to an end, a sleep mid-trial decides a bit on
       frozen outputs, and ready stayed high in sleep.
     - high
     - Search only while awake; a cal_start in sleep waits; sleep freezes
       the search and repeats the trial; ready is search done AND a wake
       counter cleared by the synchronised enable.
     - logic bench: cal_start in sleep, sleep at five points of a search
       (settling, counting, the last period of a trial, the sixth trial, a
       comparator boundary), rst_n in a search, ready against the code on
       the output after three wakes
   * - R6
     - The calibration logic, about 105 flip-flops on the 200 MHz clock,
       takes about 1 mW with no budget line, and a flash comparator needs
       about 54 uW against 40 uW budgeted.
     - medium
     - Calibration logic on its own clock gate; budget restated at 2.3 mW;
       the convert deck holds the whole synthesised logic from Step 3.
     - convert bench power row (conversion logic now, calibration logic
       from Step 3)
   * - R7
     - Folding gain at ff_hot with the MIM at cap low and the real flash
       load falls to about 0.72 before droop, and a gain read before the
       flash strobes reads about 0.89 and hides it.
     - medium
     - Cs about 0.65 pF; sampling R_on at most 150 ohm at ss_cold; fold gain
       read at the flash decision instant.
     - fold bench at every corner, loaded by the flash; extracted in Step 2
   * - R8
     - Bench CPU did not close: referring every flash threshold through the
       folding stage costs about 115 minutes; CI with four faults needs
       about 176 CPU minutes.
     - high
     - trim_flash as a command taking three gains from one fold run, then
       single comparators; CI budget of 30 minutes on 8 cores.
     - CPU and wall times in the design notes, Section 2
   * - R9
     - The sign comparator shared the flash trim bank, and with 3x widths
       and no folding gain in front the same dC moves it only about 20 mV.
     - medium
     - Its own trim bank with larger units.
     - trim_sign bench at every corner
   * - R10
     - Sleep and wake did not exercise the mode change: the synchroniser
       takes 3 periods when enable rises just after a clock edge, trim
       retention was never seen, and any buffer ahead of the clock gate
       spends the 5 uA budget.
     - medium
     - Clock gate as the first stage on clk, on the logic supply; separate
       analog supply; wake bench with a non-mid trim pattern and enable at
       several phases.
     - wake and sleep benches at every corner

3. Second review
================

A second reading of the plan found the cases in the following table. Each
held for the plan. The failing cases themselves were worked by hand and were
not simulated; the fixed circuit is measured by the bench named beside each,
and the wake post script is tested on a made-up record of a circuit that never
wakes.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - All four devices of an outer flash comparator shared one tail, so at
       comparator 15 the two devices near vdd/2 - 183 mV are off and the
       comparator only compares fp with the upper tap. A 10 mV common-mode
       shift of fp and fn moves the threshold by 20 mV at the flash, 0.8 LSB
       at the input.
     - high
     - Two equal clocked tails, one for fp and the upper tap, one for fn and
       the lower tap.
     - common_mode bench and its project row common_mode_shift (at most
       0.5 LSB for a 10 mV shift, at every corner)
   * - S2
     - The wake figure was taken against the code the circuit settles to in
       the same run, so a clock gate that never reopens, or a stale code
       from before sleep, passes.
     - high
     - Wake bench from fully drifted taps, input changed in sleep, each code
       compared with a run that stays awake, at an inner, a middle and an
       outer code.
     - wake bench
   * - S3
     - The sleep current counted only vdda, while the ladder runs from refp:
       a sleep switch stuck on draws up to 60 uA in sleep unseen.
     - high
     - sleep.idd_ua is the vdda current plus the magnitude of the refp
       current, both in sleep after settling.
     - sleep bench
   * - S4
     - The model took its offset sigma from the inner comparator, while the
       outer ones are about 1.4x worse (only two devices conduct, each with
       half the input).
     - medium
     - Offset measured on the inner, middle and outer flash comparators; the
       offset row is the outer one. The model, not built yet, must draw each
       comparator's offset from its own sigma.
     - offset bench; the model and the trim budget of Step 3 (pending)

4. Review of the first cut
==========================

The landed first cut was read as netlists and its CI run as waveforms and logs
(every bench at tt, ss_cold and ff_hot), and the revised plan was given to one
further independent reading. Its findings are listed in the following table.
R16 and R17 concern the calibration logic and are covered in Section 5.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - The trim cannot cover the offsets at ss_cold: taps set for a folding
       gain of 0.80 met 0.853 at the outer thresholds, so comparator 15 sat
       29 mV low with 72 mV of upward range against 4 sigma of 65 mV.
     - high
     - Taps set for a folding gain of 0.85 (reference vdd/2 +- 0.2125 V,
       one file for every bench); each comparator's own sigma from 50
       seeded samples as a design constant; coverage R_dir - \|S\| - 4 sigma
       printed by both trim benches.
     - project rows sign_trim_coverage and flash_trim_coverage at every
       corner; offset bench on all sixteen comparators with a project row
       per comparator holding its 20-sample sigma to 1.26 times the
       constant; ``make sigma``
   * - R12
     - The sign trim reversed at the bit-4 carry (+4.99 mV at code 15,
       +5.26 mV at code 16 at tt), because the complement lines came from
       single inv_1 cells and the true lines from the bench.
     - medium
     - Both code lines of every bank driven by equal kit-cell drivers sized
       per bit, inside the trim bank; benches drive the true code through
       them.
     - project rows sign_trim_min_step and flash_trim_min_step (positive) at
       every corner
   * - R13
     - The sampling switch was a bootstrapped nfet, not the specification's
       transmission gate; a plain low-Vt gate inflated the gain 1.23 times.
     - high
     - Low-Vt transmission gate with half-size dummies in antiphase; track
       drivers sized for its load; Cs units of 8 um.
     - track bench and its project row track_settling (a quarter LSB) and
       fold bench, each at every corner; crossed corners in the design notes
   * - R14
     - The planted chopper fault reran the 10-minute convert bench.
     - high
     - The fault is aimed at fold_gain, which sees it as a negative gain;
       the fold bench holds only the eight inner periods (about 2 minutes a
       corner alone), the middle and outer levels stand in fold_levels, and
       trim_sign searches its codes in four parallel decks. The fault patch
       covers the drawn chopper too.
     - [[fault]] entry on fold_gain; CI wall time and the timed
       characterisation through the analog core (sixteen single-thread
       comparator decks, four at once: about 25 minutes at tt and at ss_cold
       on a shared machine) in the design notes
   * - R15
     - The flash step of 7.997 mV met its 8 mV row by less than the solver
       error of the reltol 1e-3 searches.
     - medium
     - Every threshold search and the fold bench at reltol 1e-4; the gain
       readings on the strobe edge at a maximum step of 10 ps, where 100 ps
       read the inner gain up to 0.08 low at ss_cold.
     - trim_flash, trim_sign, fold, fold_levels, trim_flash_fold and
       core_thresholds decks; the unsteady inner reading at ss_cold came
       from charge sharing unfinished at phi_f, mended by a later phi_f
       (design notes, Section 1.5)
   * - R18
     - The block benches and the whole circuit disagreed on the flash
       thresholds by up to 16 mV at the ADC input at tt, linear in the
       comparator's index.
     - high
     - Cause: differential kickback of the other comparators on the
       floating flash input. Fix: kickback neutralisation in every flash
       comparator. The thresholds that the model reads are taken through the
       analog core.
     - ``make thresholds`` and the table of the design notes, Section 2.7
       (recorded run); agreement row of the adc bench (pending)
   * - R19
     - phi_f followed awake, so the flash was strobed on the wake edge with
       no sample, and the first code after each wake was wrong (20 for 23 at
       tt in the held-input run).
     - medium
     - Track and strobe enables raised only on gated clock edges; the ladder
       starts on en ahead of the synchroniser.
     - wake_held bench (input held at code 22 through four sleeps, the
       bounding comparators trimmed away from it) and its project row
       wake_wrong_codes at every corner

5. Review of the calibration plan and of step 2
===============================================

The findings on the calibration logic of the first-cut review (R16, R17) and
the review of the landed step 2 that bear on the logic and the model (R21,
R22, R27) are listed in the following table. The other findings of that
review (R20, R23 to R26) concern the flash input common mode, the benches and
the simulation cost, and stand in signoff/pending until their step.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - A wake counter on the calibration clock, which is stopped outside a
       search, never counts after a finished search, so ready stays low; on
       the gated conversion clock with a synchronous clear the clear is
       never seen, since the gate stops on the edge on which en falls.
     - medium
     - Wake counter in kisfad_cal on the gated conversion clock, cleared
       asynchronously while the synchronised en is low and synchronously
       while the input is on the calibration levels; ready is a finished
       search (or a write through the trim port) AND nine counted periods.
     - logic bench: ready low in sleep, high nine gated periods after each
       of three wakes at different phases, and never high with a code not
       converted since the wake
   * - R17
     - With about 1 mV of decision noise against 8 mV steps the sixth trial
       often ties; a search that ends at code 31 compares it with code 32,
       which wraps to 0.
     - medium
     - Sixth trial only for codes up to 30; code 31 and code 0 are checked
       by the miss test; a tie keeps the lower code.
     - logic bench: noiseless model at a quarter, a half and three quarters
       of a step (every result the lower code), levels past both ends of
       the trim on four comparators (end code and miss flag), seeded dies
       on the measured model; adc bench dnl row (Step 3c)
   * - R21
     - ladder_on was en AND rst_n, while the synchronised en stops the clock
       two edges later: the flash strobed on a collapsing ladder and codes
       of 31 were held through sleep; a low glitch of en did the same.
     - medium
     - ladder_on = rst_n AND (en OR awake), so the ladder stays on until the
       clock gate has stopped and starts on en at wake.
     - logic bench (no flash strobe while the ladder is off, over the whole
       run, with en low for one period at four phases and a shorter
       glitch); wake_held bench at every corner (the code held through each
       sleep and the codes after an en glitch counted by wake_wrong_codes)
   * - R22
     - On the first gated falling edge after a wake the output register
       loaded flash and sign latches that had not strobed since the sleep.
     - low
     - The output register loads only when the strobe enable was already
       high at the edge before, so it holds the last code converted before
       the sleep until the first new conversion.
     - logic bench (the first gated fall after a wake loads no code; ready
       never high with a stale code)
   * - R27
     - A model with a static folding transfer and a tracking time constant
       leaves out the residue of the previous sample and the feedthrough of
       the input's change during hold, which the fold bench shows (gains of
       0.949 and 0.785 after samples of their own value, 1.021 and 1.076
       after a full-scale sample of the other sign, at tt).
     - medium
     - The core model carries the folding transfer for each sign, a residue
       share and a feedthrough for each sign, taken by the characterisation
       script from cases of the fold_model deck that separate them.
     - model parameters at tt (recorded run, design notes Section 3); adc
       and agreement rows (Step 3c)


6. Findings on step 3a
======================

A whole-circuit run at ss_cold on the landed step 3a found the fault listed
in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R28
     - At ss_cold the latches settled 2.57 ns after phi_f and the encoder
       took 1 ns more, so jumping levels read 3 LSB off.
     - high
     - Faster latch outputs and encoder; constraints from the measured
       latch timing.
     - shuffled bench, every corner

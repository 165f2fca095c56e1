KAKIA design review
===================

1. Scope
--------

The plan of KAKIA was reviewed before any circuit was drawn, and its findings DR1 to DR11 were folded into
the plan. A second reading of the plan and the specification added DR12 and DR13, and a review of the first
cut, read cell by cell and simulated, added DR14 to DR19; DR20 and DR21 were found while those were
mended, and DR22 and DR23 while the control logic and the model were built. A review of the plan for the
power-down mode, the temperature-flat trim step and the drawn macro found DR24 to DR27, and a review of
the drawn core, the model and the logic found DR28 to DR30, with three smaller findings of the same
reading, R1 to R3. A review of the power-down mode and of the cost of CI found DR31 to DR34. The table
below keeps each finding with its
failing case, its severity, the fix that went into the design (or the reason for none) and the test or
run that would fail if it came back. Figures come from ``signoff run signoff/kakia.toml`` with the
op-amp, both trim DACs and their reference extracted from their layouts, unless a row says otherwise.

2. Findings
-----------

The findings are listed by number.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - In common mode A1 and A2 run at unity feedback through the tap's Thevenin resistance and about
       2 pF on FB; the pair rings on a common-mode step.
     - high
     - Equal cap_cmim from A1OUT to FB1 and A2OUT to FB2, sized on the stability bench at 1.0 pF
       (0.6 pF gave 45 to 51 degrees at tt), with a 400 kOhm nulling resistor. Worst A1 margin
       69.5 degrees (fast_hot, extracted core).
     - pm bench, rows phase_margin_a1 and phase_margin_a2
   * - DR2
     - A bench that opens one op-amp while the other stays closed measures only the differential half
       circuit.
     - high
     - The pm bench opens A1 and A2 together by double injection (Middlebrook), in common and in
       differential mode, at every gain; A3 alone with the sampling capacitor connected and open.
     - benches/pm.sp
   * - DR3
     - With the difference offset under half an A1 step the step measurement is 0/0, and A3's unknown
       step pollutes A1's.
     - high
     - Fixed sequence: A1's step is measured over a fixed move of 8 codes toward mid-range, and the last
       A1 correction nulls the whole gain-10 reading, A3's residual included.
     - tests/test_trim.py (small offset, steps 25% and 20% off nominal); row offset_trimmed, worst
       -93 uV over 30 samples
   * - DR4
     - With 1 MOhm difference resistors A1 and A2 run out of class-A drive at fast_hot and the gain
       error reaches 0.5 to 0.9%.
     - high
     - R2 = R3 = 2 MOhm as eight equal rhigh units each.
     - rows gain_error_cm_low and gain_error_cm_high (bridge at 0.8 and 1.8 V, trimmed codes), worst
       -0.288% at fast_hot
   * - DR5
     - A1's step grows with temperature, so half a step plus DNL plus A3's residual exceeds 200 uV at
       85 C.
     - high
     - DAC units in deep weak inversion, 200 um2 each (0.84% sigma), and the last A1 correction nulls
       A3's residual. A1's step at fast_hot is 217 to 228 uV.
     - row dac_dnl (worst 0.22 step, slow_cold); row offset_trimmed at fast_hot
   * - DR6
     - The trim span shrinks to about 3.9 mV at -40 C against a 1.27 mV sigma of the offset difference.
     - medium
     - Pair of 250 um2 source-side devices and strong-inversion loads, sigma(vOS) about 0.5 mV an op-amp.
       A1's step measured at slow_cold is 126 to 137 uV, a span of about 4.1 mV.
     - row offset_trimmed at slow_cold; offset_untrimmed printed (widest sample 2.9 mV)
   * - DR7
     - A3's step at the INA input was stated as half its value.
     - low
     - One function, step_at_input, gives every step at the input: A1 s1, A3 (1 + R3/R2) s3 / G.
     - tests/test_trim.py, the hand-worked step (312.5 uV at gain 10 is 62.5 uV)
   * - DR8
     - A strong-inversion second stage leaves A3 about 40 degrees into 12 pF.
     - high
     - Second stage in weak inversion (gm2 60 uA/V at 2.5 uA since DR16), matched 0.5 pF across R3a and
       R3b, nulling resistor 400 kOhm of rppd (DR21). A3 keeps 61.6 degrees at fast_hot on the
       extracted core.
     - pm bench, row phase_margin_a3
   * - DR9
     - 90 dB of open-loop gain leaves too little loop gain at the swing ends.
     - medium
     - Self-cascoded pair and load. The first cut kept 95.8 dB at fast_hot after three attempts; the
       stage-two current of DR16 (2.5 uA) lifted it to 102.8 dB (doc/failures.md, item 10).
     - opamp_ol bench, row opamp_gain
   * - DR10
     - The pMOS pair, its tail and mirror might leave saturation at common mode 1.8 V on AVDD 3.0 V,
       slow and cold.
     - checked by run
     - The pair's wells are tied to its tail; the tail keeps 0.44 V there.
     - row cmrr at slow_cold on trimmed codes; row gain_error_cm_high at slow_cold
   * - DR11
     - An hv level shifter driven from DVDD 1.08 V might not flip at ss and -40 C; its state must come
       from a transient.
     - checked by run
     - Pull-downs of W/L 4.4 against latch pMOS of W/L 0.03. A run of the ls bench outside CI at ss,
       -40 C and AVDD 3.6 V flipped down to DVDD 0.72 V.
     - row level_shifter; func bench at slow_cold switches the gain pins in a transient; every trim
       reading checks all fifteen latch outputs
   * - DR12
     - CMRR taken at mid codes hides the error that trimming adds: the DAC current stays fixed while gm1
       falls with the tail at common mode 1.8 V.
     - medium
     - The cmrr and gainerr benches run the trim procedure first for each corner and sample and measure
       on the codes it sets. The mid-code figure is printed beside it (cmrr_mid_db).
     - row cmrr, worst 73.2 dB (tt) over 30 samples
   * - DR13
     - Phase margin checked at rest only, while stage two loses most of its current at the swing end and
       a nulling resistor near 1/gm2 then leaves a right-half-plane zero.
     - high
     - The pm bench sweeps OUT = VREF and VREF +- 1 V at every gain. The nulling resistor (400 kOhm)
       stays above 1/gm2 at the swing end.
     - pm bench; the worst case is A3 at VREF + 1 V, fast_hot
   * - DR14
     - ac, noise and pm cannot fail at the wrong gain or on a fallback operating point: with G10 stuck
       low and G2 closed the ac run gives gain 2 and 93.8 kHz, and the bandwidth row passes.
     - high
     - Each deck checks its own conditions after every operating point: the fifteen level-shifter
       states (benches/conditions.inc), the closed-loop gain (gain 10 within 0.1 dB in ac and noise,
       each of the four gains in pm from the outputs at VREF +- 1 V), and a post script that counts
       operating points reached only by the transient fallback.
     - rows ac_gain, ac_latches, ac_operating_point and their noise and pm twins; planted fault
       tests/faults/ac_gain10_stuck_low.patch (gain_miss_db 13.98, latch_wrong 2) must fail ac_gain
   * - DR15
     - The customer's 10 pF and 2 pF were cap_cmim, so they followed the kit's capacitor corner together
       with Cc, and the case silicon gives (a fixed 12 pF against 0.9 Cc) was never simulated.
     - medium
     - The load is exactly 10 pF and 2 pF at every corner in every bench. With the first-cut op-amp, A3
       fell from 61.1 to 59.3 degrees at fast_hot and the bandwidth at slow_cold from 23.6 to 23.55 kHz.
     - pm at fast_hot, ac at slow_cold (signoff sim, before the re-sizing of DR16)
   * - DR16
     - Bandwidth at gain 10 falls with temperature and with wcs passives, and no signed-off corner is hot
       with wcs passives.
     - high
     - The crossings were run (doc/crossings.md). The first cut gave 18.9 kHz at slow_hot and 19.4 kHz
       at ff, 3.0 V, 85 C, wcs. Cc went from 2.5 to 2.0 pF and stage two from 2.0 to 2.5 uA, which also
       closed DR9 (102.8 dB at fast_hot, from 95.8). On the extracted core the bandwidth is 23.4 kHz
       at slow_hot, 29.7 kHz at slow_cold, and the supply current 9.74 uA at tt.
     - row bandwidth; row bandwidth_hot_wcs at both hot crossings with wcs passives (signoff/kakia_hot.toml,
       23.4 kHz at slow_hot); doc/crossings.md; doc/failures.md, item 12
   * - DR17
     - Noise ran only at mid codes, where the DAC reference's noise splits evenly between the loads.
     - medium
     - The noise bench runs at mid codes (32, 16), top codes (63, 31) and zero codes, and the row takes
       the worst: 155 nV/rtHz at mid codes and 159 at either end at tt, 180 at fast_hot, on the
       extracted core.
     - row noise; vn_mid_nv printed beside it
   * - DR18
     - After slewing, A3 overshoots and each sampler connection (0.42 V kick) recovers in about 8 us of
       the 20 us window, and nothing recorded how much of the window was left.
     - low
     - func prints the settling time of the sampled output to 1 mV after each of its 17 connections and
       the worst, settle_worst_us (11.8 us at tt and 13.6 us at slow_cold on the extracted core, a
       connection that charges the emptied 2 pF to VREF + 1 V).
     - func, figure settle_worst_us at every corner (no row)
   * - DR19
     - The arithmetic in the decks' control sections (func's gain error and settling, dac's DNL, pm's
       Middlebrook margin, ac's gain and -3 dB point, the latch check) had no known-answer test.
     - medium
     - tests/test_decks.py runs each deck's own control section on ideal circuits with known answers
       (gain 10.1, a one-pole corner, a two-pole loop of known margin for each op-amp, a DAC with one
       bit 1.5 units, a known settling exponential), in both orders where a worst is picked.
     - tests/test_decks.py, tests/test_oplog.py
   * - DR20
     - In pm, a crossing measure that failed for A2 left A2's margin at A1's value from the same plot.
     - medium
     - The deck removes each amplifier's crossing, phase and margin after use, so a failed measure stops
       the run.
     - tests/test_decks.py, test_pm_no_crossing_prints_no_other_margin
   * - DR21
     - An rhigh nulling resistor spreads 2.2 times over the corners. After DR16 A3 kept 56.5 degrees at
       fast_hot; a larger rhigh Rz or more Cf3 rescued fast_hot but gm1 Rz passed unity at wcs and
       -40 C (A3 16.7 to 48.4 degrees at slow_cold).
     - high
     - Rz is 400 kOhm of rppd, which spreads 1.2 times: A3 62.9 degrees at fast_hot on the schematic
       and 61.6 on the extracted core, bandwidth unchanged.
     - pm at every corner, row phase_margin_a3; doc/failures.md, item 13
   * - DR22
     - kakia_ctrl keeps both taps closed for one clock, 50 ns at the 20 MHz bus clock, but each tap
       switch follows its level shifter, which takes up to 42 ns (ls bench, slow_hot crossing). A
       shifter that opens faster than the other closes could leave the loops without a closed tap.
     - medium
     - None needed at 20 MHz: in func, at AVDD level, the taps overlap 39 ns at each change at tt and
       no instant has no tap closed. A faster bus clock would need more than one overlap clock.
     - func through kakia_ctrl (d_cosim), row gain_change_taps at every corner
   * - DR23
     - The model took its DAC steps from nominal block runs. A1's step varies 4.4 % (sigma) from
       sample to sample, so at 12 codes from mid the model missed the transistors by 68 uV (40 uV
       allowed).
     - high
     - A longer DAC reference mirror halved the spread (2.3 %), and the blocks are run under the
       sample's own draw: their deck keeps kakia_core's order, so ngspice gives them the macro's draw.
       Worst error 9.7 uV at tt.
     - model bench, row model_agreement, which stops if the blocks' vOS2 - vOS1 lies more than 50 uV
       from the readings'; doc/failures.md, item 18
   * - DR24
     - In power-down each trim DAC's gate line goes to AVDD. On waking only the reference's 28 nA
       pulls it back across some 50 pF of unit gates: the units take about 1 ms to come within 2 % of
       their current (A1's DAC alone, schematic, tt), against a wake-up of 200 us.
     - high
     - A wake-up assist a DAC (cells/dac_wake.sp): a replica of the units compares the line with the
       reference's share and pulls it down by 50 times the shortfall, in a window of some 300 us after
       the bias returns, off in both steady states. Three attempts are in doc/failures.md, item 22,
       and three more in item 35. 133.9 us at tt, 178.2 us at slow_cold and 96.8 us at fast_hot
       (CI run of commit 060ce83 on the extracted core, gain 10, codes 0/0 and 63/31, largest-offset sample); the
       goal of 100 us is not met and stands in signoff/pending.
     - wake bench, row wake at every corner; goal of 100 us
   * - DR25
     - Two control pins ordered one clock apart cannot order the switches through a reset with the
       clock stopped or a loss of DVDD, which drops both shifters in an unknown order; a clamp that
       conducts before its series switch opens ties a bridge pin to AVDD.
     - high
     - One pin, PD, whose shifter (cells/ls_pd.sp) reads powered down while DVDD is absent, into a
       self-timed sequencer at AVDD level (cells/pd_seq.sp) whose phases wait for the last drive to
       reach its rail: bias off, isolate, clamp, and back in reverse. Reset sets PD asynchronously.
     - pd_overlap bench (reset with the clock stopped, a power-down cycle, DVDD lost in 1 us and in
       1 ms), rows pd_overlap and pd_states; pdseq bench (the shifter and the sequencer alone), row
       pdseq_overlap, which catches the planted sequencer fault
   * - DR26
     - A power-down bit loaded with gain and codes makes every wake-up a load of whatever the inputs
       hold, and the registers live in DVDD flip-flops that the microcontroller's deep sleep clears.
     - medium
     - kakia_ctrl takes power-down on an input of its own that touches nothing else. The datasheet
       states that gain and codes are lost with DVDD and gives the order after DVDD returns: reset,
       load gain and codes, then wake.
     - logic bench (wake-ups against other inputs, resets with the clock stopped, power-down around
       the gain overlap), rows logic_bench and logic_reset; func wakes after reset without a load
   * - DR27
     - A DAC reference linear in temperature leaves a parabolic trim step, -4.5 % at both ends at best,
       and misses +-5 % at ss and ff.
     - high
     - Built: dac_ref, a quarter-size replica of the input pair (same devices, lengths and current
       density, wells on its tail) with 19 mV across its gates from a copy of IBIAS in 150 kOhm of rppd,
       whose TC1 of +170 ppm/K the kit's model applies (checked on the resistor alone). Its differential
       current feeds both DACs, whose units are now cascoded: at ff and 85 C the units' drain leakage had
       added 9 % to the step (doc/failures.md, item 44). Each step at its op-amp's input moves at most
       2.83 % from its 27 C value at -40 and 85 C over ten draws at each corner (CI run of commit 9f4fa59), 2.96 % at
       the five crossings (doc/crossings.md), against some 20 % before. The trimmed offset at -40 and
       85 C stays within 172.1 uV (stretch row of +-300 uV met at every sample); the goal of
       +-150 uV is missed on the op-amps' own offset drift and stays in signoff/pending (item 47). The
       extra supply current is 0.23 (9.98 uA at tt) uA.
     - dac_tc bench, row dac_step_drift (and dac_step_drift_drawn in signoff/dac_ref.toml); fault
       ref_resistor_rhigh (the gate-step resistor in rhigh) caught by dac_step_drift
   * - DR28
     - The model is right only at gain 10, at rest and in the linear range (bandwidth up to 3 times high,
       gain-2 noise 1.7 times low, no swing limit).
     - medium
     - Not built yet: bandwidth and noise at every gain from block runs, swing and slew limits, output
       impedance from A3's loop, with rows against the transistors. Listed in signoff/pending. The
       power-down state is in the model now (iq_pd and the released output, from the powerdown block
       run).
     - signoff/pending; tests/test_model.py (power-down state)
   * - DR29
     - The stability bench tied the bridge's common mode to VREF, so A3 never drove the difference of
       the two through R3. With the bridge at 0.8 V and VREF at 1.8 V (fast_hot) A3 sources 1.25 V
       through R3 instead of 0.75 V and keeps less stage-two current.
     - medium
     - pm drives VREF from a source of its own (1 kOhm, half supply) and opens A3 also with the bridge
       at 0.8 V and at 1.8 V, at VREF + 1 V with the sampler connected, the lowest of the three levels
       and both sampler states at each end at tt, slow_cold and fast_hot. The worst A3 margin is
       57.2 degrees (fast_hot, bridge at 0.8 V, signoff sim on the extracted core) against 61.6 with
       the bridge at VREF. The input switches then took it to 55.9 degrees; Rz from 400 to 480 kOhm
       in the op-amp brought it to 59.3 (pm at fast_hot, CI run of commit 9bef0e7), with Cf3 at
       0.6 pF tried as well (doc/failures.md, item 34).
     - pm bench, row phase_margin_a3 over every A3 run; tests/test_decks.py (pm checks the conditions
       of 12 operating points)
   * - DR30
     - Each trim reading started Newton from the last reading's node voltages, and Newton stopped short
       of the true point: two readings at one setting lay 46 uV apart at OUT, and the last reading of
       sample 10 at tt lay 87 uV from a cold start (8.7 uV at the input).
     - medium
     - Each reading starts from the rough values of benches/nodeset.inc and is solved three times in
       one run, each time by Newton from the solution before. It is kept only when the last two agree
       within 1 uV at OUT, otherwise it is solved from zero in the same way, and a reading that still
       moves stops the procedure (a third solution since DR31, doc/failures.md, item 39).
     - tests/test_trim.py (agreement, a cold start that agrees, a reading that does not repeat); trim at
       tt, ten samples, offset_trimmed moved by 8.7 uV on sample 10 and at most 0.12 uV on the others
   * - DR31
     - Operating points cost CI its headroom: a clean-clone run took 63 minutes on one machine and on a
       slower one passed 120, with pm at slow_cold past the sign-off command's 30 minutes. Its AC
       analyses, 81 of 210 drift readings and 82 of 750 trim, gain-error and CMRR readings went by gmin
       stepping (about 16 s each), and the sequencer's planted fault reran a 2 ms transient of the
       whole macro at three corners.
     - high
     - Starting values that follow process as well as temperature (benches/levels.inc, from the kit's
       own oxide factor of each corner), each pair gate at its own pin, the sequencer's nodes, the bias
       diode, each pair's inner nodes and the first stage's outputs at their awake levels, and itl1
       500 (doc/failures.md, items 37 to 39 and 43). Each ac and noise analysis keeps its own
       operating point; pm's settings are pruned where every corner showed them at least 2 degrees
       above the worst, 64 AC analyses to 30; the sequencer's fault is aimed at pdseq and the moved
       gain tap at ac's gain check. Every bench prints its points by gmin stepping, source stepping and the fallback,
       held by a row named after it with _newton at zero. In the clean-clone CI run of commit 060ce83 no
       operating point of any bench needed gmin or source stepping or the fallback, pm took 1.5 to 2
       minutes a corner (16 and more than 30 before), and CI 31.0 minutes; the clean-clone runs of
       59d21da and 800ea61, the same benches, took 39.4 and 34.9, with no point stepped either
       (README, section 7). At the crossings pm at fast_cold and wake at slow_bcs took
       about 2 and 11 minutes (doc/crossings.md, commit 060ce83).
     - rows \*_newton of every bench; ci_time in signoff/pending while over 30 minutes
   * - DR32
     - The wake-up takes 262 to 280 us at the three hot crossings, past its 200 us, on the
       largest-offset draw at the code ends.
     - medium
     - With the new reference the assist takes its share from the reference diode through a 1 um
       finger of the 1 um-fingered NR mirrors (a 1 um copy of a 4 um device carried 76 to 87 % of its
       share), its replica is cascoded as the units are, its comparison stays on while awake so that
       the window's end no longer moves the line, and a bleed of 2 nA turns its mirror off sooner
       (doc/failures.md, item 46). The wake-up takes 127.5 to 148.4 us at the three corners (CI run of
       commit 9f4fa59). At the five crossings the largest-offset draw woke at codes 0/0 in 84.8 to
       140.2 us (crossings/run.py --only wake on commit fbdadc7, 262 to 280 us before at the hot
       crossings); its runs at codes 63/31 did not finish within the sign-off command's 30 minutes on a
       machine shared with CI, so crossing_wake_hot stays in signoff/pending until both ends are rerun.
       The goal of 100 us stays open there too.
     - wake bench, row wake over the corners; crossings (wake)
   * - DR33
     - FB1 and FB2 float in power-down, with every tap and both input switches open: 1.44 to 1.90 V on
       leakage. Held at a rail through the power-down they were still 0.24 to 0.29 V off when the bias
       returned, and the wake-up's differential charge rose from 0.0003 to 0.059 pC (tt, outside the
       project), so a floating FB is not free.
     - low
     - While the clamps are on, FB1 is tied to INN and FB2 to INP, each op-amp's other input, by a
       transmission gate of 0.5/0.45 um devices (cells/kakia.sp); awake the gates are off with the
       op-amp's offset across them. Powered down, each FB lies within 7.5 uV of its
       pin (pd at slow_cold, CI run of commit 060ce83).
     - pd bench, row pd_fb_tie (FB within 1 mV of its pin, powered down)
   * - DR34
     - Each wake-up moves charge into the bridge pins as the pair gates fall from AVDD to the input
       level; a bridge with an RC filter at the pins sees it as a step.
     - low
     - Measured and given in the datasheet, section 8: 0.47 to 0.65 pC out of each pin
       over the three corners (0.56 pC at tt), about 75 uA at its peak, and -2.9 to +0.4 fC between INP
       and INN over ten draws at tt (kick, CI run of commit 060ce83). On a filter capacitor C at the pins
       it is a common-mode step of Q/C, 5.6 uV on 100 nF.
     - kick bench, stretch rows kick_charge and kick_differential (printed)
   * - R1
     - At ss, 3.0 V, -40 C with bcs passives one of the two crossing draws stopped the trim before any
       code was set: its first operating point was reached only by ngspice's transient fallback, which
       the procedure refuses, while a power-up transient of the same part settles normally.
     - medium
     - A reading whose operating point only the fallback reaches is taken from the end of a power-up
       transient with every pin held, with the latch check of an operating point, and says so in its
       log. The crossing's trim then set codes on both draws (-9.0 and +52.5 uV trimmed).
     - tests/test_trim.py (power-up deck, fallback read from a power-up); crossings, trim at slow_bcs
       (doc/crossings.md, commit 4f647e6)
   * - R2
     - doc/crossings.md carried the build machine's absolute paths, and its runs named the commit
       checked out even where the tree held uncommitted changes.
     - low
     - Paths are printed relative to the project, and a run on a changed tree names its commit "with
       uncommitted changes". The crossings were run again with the power-down benches among them.
     - tests/test_crossings.py (paths relative, no absolute path in the report, report rebuilt from its
       own results)
   * - R3
     - The README said three sign-off configurations and listed four.
     - low
     - The README says four, with the table of all four.
     - the README's section 8

Design review
=============

The plan was reviewed twice before and during the first cut, by reviewers who had only the
requirements and the plan. Each finding is a failing case worked through by hand. The table
keeps the case, its severity, what changed, and the run or test that now covers it. Figures in
the last column come from the schematic benches of the first cut at the typical corner unless
a corner is named, run with ``signoff sim signoff/caetia.toml BENCH --corner CORNER``.

Serious findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - R1
     - After power-down or a large overload both inputs sit near 0 V, the NMOS pair is off and a
       CMFB that can only turn the loads down holds the outputs at 0 V.
     - serious
     - caetia_fda has a CM start-up branch that pulls the first-stage outputs down while the
       sensed output CM is below about 0.5 V. Power-down parks both outputs at avdd.
     - startup bench (startup_amp: CM within 10.7 mV of vocm after 1 us and 100 us ramps), wake
       bench after 1 us of power-down (0.12 us), overload bench (10 uA into 800k, back within
       1 mV in 0.62 us)
   * - R2
     - Off gates and poly substrate capacitance leave about 11 fF of Cf at 800k, and the step
       overshoots by 65 %.
     - serious
     - Segments at w = 0.35 um, gates sized per tap, MIMs fitted range by range on the whole
       ladder with its tap, gate and poly capacitance in place.
     - step bench at six ranges (worst 0.67 % at tt), loop bench (pm_diff 58.7 deg worst at tt,
       56.6 deg at ss_cold)
   * - R3
     - 110 um by 0.5 um gives only 5.7 mS at 1.2 mA, and 20k overshoots or loses bandwidth.
     - serious
     - Input pair of 220 um at L = 0.25 um (nf = 44), gm1 of 10.4 mS at tt.
     - ac bench (54.0 MHz tt, 43.0 MHz ss_hot), loop bench (gbw_ratio 7.0 or more)
   * - R4
     - The first-stage node and the real output load put the second pole near 420 MHz, and
       ff_cold loses its phase margin.
     - serious
     - lvt PMOS second stage at 12 mS per side (about 10 mS at ss_hot). The 20k gate's own
       drain load (about 0.25 pF) is counted on the output node.
     - loop bench at ff_cold (pm_diff 56.9 deg worst, 63.8 deg at 20k)
   * - R5
     - A sign-only search leaves up to one whole LSB, so 4.2 mV of the 5 mV row is used before
       kickback.
     - serious
     - A one-unit cell on o1p, enabled only in test mode, raises Vod by half an LSB during the
       compares, and the comparator is sized for about 0.8 mV sigma.
     - trim bench, 20 samples (worst 1.96 mV at tt), cmp bench, 30 samples (0.84 mV sigma),
       Icarus test (Vos just above a code boundary)
   * - R6
     - Standard-threshold gates are nearly off at mid-rail and 1.62 V, and the 20k range reads
       27 kOhm.
     - serious
     - lvt transmission gates sized per tap for Ron under 1 % of the tap at ss, -20 C, 1.62 V
       (177 Ohm for 20k). The typical Ron of the 20k gate is taken out of segment 1.
     - ac bench (19.97 kOhm midband at tt), channel bench at every corner
   * - R7
     - pd released during a search restarts it half way and can keep a wrong MSB.
     - serious
     - pd or test_en low aborts the search and disarms it until a fresh rst_n release. Both
       releases pass a two-flop synchronizer on clk.
     - Icarus test of caetia_ctrl (pd and rst_n during a search, test_en falling mid-search)

Lesser findings
---------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Change
     - Covered by, result
   * - The noise budget counted one feedback resistor.
     - Budget of about 10 nA at 20k.
     - noise bench: 8.9 nA at tt, 9.2 nA at ff_cold
   * - Unequal segment time constants give lower bandwidth on the upper ranges.
     - Targets corrected, ranges fitted one by one.
     - loop bench closed-loop bandwidth: 54, 38, 27, 19, 13 and 8 MHz at tt
   * - One production trim drifts with the LSB at 85 C.
     - The trim bench searches at 27 C and 1.80 V and reads the offset with that code at the
       corner.
     - trim bench at every corner
   * - APD and dummy MIM differ with the cap corner.
     - Wake bench runs at the ss and ff corners.
     - wake bench at every corner
   * - The startup row's 10 uA floor leaves a thin margin at ss_cold.
     - Kept.
     - startup bench (20.3 uA at tt)
   * - About 200 runs in the models configuration.
     - Channel runs kept short, CI time reported in the closing note.
     - CI log

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Case
     - Change
     - Covered by, result
   * - The wake bench with no light passes an amplifier that never wakes, because both
       outputs move together.
     - The wake bench holds 10 uA of photocurrent, starts from a settled power-down and times
       outp and outn each to 1 mV of their final values. A project row holds the settled Vod
       between 150 and 250 mV, the band of the channel rows.
     - wake bench: 0.12 us, Vod settles at 199 mV
   * - No row checks that the macro's own search reduces the offset, so swapped comparator
       inputs would pass.
     - The channel bench adds 250 nA (5 LSB) of offset current, applies trim_code at trim in
       normal mode, and prints no pulse figure unless trim_done is high and the offset is at
       most 5 mV.
     - channel bench, and the planted fault with swapped comparator inputs
   * - Six clock edges cannot finish a search behind a two-flop synchronizer.
     - The sequence is eight rising edges after the rst_n release: two for the synchronizer and
       six for the search. The tester requires trim_done before it reads the code.
     - channel bench (eight edges, trim_done checked), Icarus test
   * - A 1 uA step at 800k drives the output past its linear range, and clipping hides the
       overshoot.
     - The step current is scaled to 100 mV of Vod at every range, and the settled value is
       reported against Rf.
     - step bench: gain 19.97 to 800.7 kOhm at tt, settled Vod 99.8 to 100.1 mV
   * - The trim bench searched again at each corner, while a part is trimmed once.
     - The trim bench searches at 27 C and 1.80 V in the corner's process, keeps the code, and
       reads the offset at the corner's temperature and supply.
     - trim bench at every corner

Review of the first cut
-----------------------

The first cut was reviewed as built, with runs of its benches on the schematic at the locked
corners and at six crossings, and the changed plan (fifth corner, core pins, headroom rules,
CPU budget, model) was reviewed by reading. The figures in the last column come from the runs
named in the README's results, on the extracted core where the row is judged there.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - S1
     - At ss, -20 C, 1.62 V with R and C low the MIMs shrink and the bias current rises, and
       pm_diff falls to 51.0 deg at 200k and 400k.
     - serious
     - ss_cold_rc_low is a locked corner. The nulling resistors sit near 2/gm2, so their zero
       adds phase lead, and the segment MIMs were refitted.
     - loop bench at five corners (pm_diff at least 65.9 deg, at 200k and ss_cold_rc_low)
   * - S2
     - Tap capacitance, not the second pole, sets the phase margin at 200k to 800k, and the
       layout adds more.
     - serious
     - Every range kept at least 60 deg on the schematic before drawing. After drawing, the
       extracted tap capacitance was 65 to 164 fF against the 10 to 18 fF estimated, and the
       MIMs of segments 4 to 6 were refitted on the extraction (300, 260 and 280 fF).
     - step bench on the extraction (overshoot at most 3.79 %, at 20k and ss_cold), ac bench on the extraction
       (ac_peaking at most 0.22 dB)
   * - S3
     - The beta multiplier's 8/2 PMOS mirror needs 1.39 V of Vsg at ss_cold, so its NMOS is in
       triode at ss_hot, and the CMFB tail has 18 to 39 mV of headroom.
     - serious
     - lvt mirror of 16/2, CMFB pair of 40 um by 0.25 um, and vocm raised by about 60 mV. Every
       bias device and both tails keep at least 100 mV above Vdsat at 1.56 V and ss.
     - startup bench at five corners (startup at least 13.98 uA, at ss_cold), project row startup_low_supply at
       1.56 V (13.83 uA at ss_cold)
   * - S4
     - With avdd 0.36 V above dvdd a minimum PMOS driven by pd leaks 0.75 uA at tt and 85 C.
     - serious
     - The bias block's pd inverter PMOS is 0.42 um by 4 um. The other dvdd-driven gates on
       avdd were already 0.5 um long or more and leak under 10 nA.
     - project row ipd_cross_supply (0.025 uA)
   * - S5
     - The comparator's sigma of 0.84 mV from 30 samples has an upper bound near 1.1 mV.
     - medium
     - Input pair of 28 um by 2.5 um (70 um2). Its input capacitance while it evaluates is
       0.54 pF, which loads the outputs in test mode only. With the clock low it is 0.12 pF.
     - cmp bench, 30 samples: 0.696 mV at tt, 0.711 mV at ff_cold, 0.701 mV at ss_cold_rc_low
   * - S6
     - Feedback joins drawn only in the undrawn macro would leave the hard macro open while
       LVS passes.
     - serious
     - The joins are drawn inside caetia_core. Phase margin is read on the schematic core.
     - LVS of caetia_core, step and ac benches on the extraction
   * - S7
     - A second-order model misses the .ac bandwidth by 6 to 13 %.
     - medium
     - Each range is a second-order section and a third real pole, fitted to a step in the
       time domain and stepped by the bilinear transform prewarped at the range's -3 dB
       frequency with a 0.5 ns step. The model bench prints the model against .ac at every range.
     - model bench (row model_bw) on the extracted core: the 20k bandwidth within 4.8 % of .ac at
       every corner (ss_hot worst). Every other range is within 10 %, 800k worst at 9.9 %
       (ss_cold_rc_low)
   * - S8
     - The model's noise can be silently zero.
     - medium
     - Each draw is $dist_normal(seed, 0, 1000000) / 1e6 scaled by sqrt(S / 2T), and every
       generator has its own seed.
     - tests/test_model.py in make test: the white density read at the 20k output between 1 and
       5 MHz is within 10 % of the parameter file's, and a flat record fails
   * - S9
     - Five corners and the extracted core would break the CPU budget.
     - medium
     - Each bench was timed on the extracted core. The step bench takes fine steps at 20k
       only, the wake, overload and idd runs were shortened, and the channel's search starts
       from the settled operating point.
     - .ci/run in a clean clone on 4689920, with the model, logic and flow benches and four
       faults: 102 CPU-minutes and 18 min 7 s of wall time on 8 cores. Timed bench by bench
       with signoff sim on the same decks, trim (31 CPU-minutes for 105 runs), channel (25 for
       8 runs), model (22 for its five corners) and step (14 for 30 runs) are the slowest

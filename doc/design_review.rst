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

Review of the drawn core
------------------------

The first drawn core was reviewed as built, with its extraction, the model, the logic, the
flow and the benches, and the changed plan (joins in the macro, layout rules, range-scaled
bias, the drawn cells' locked rows) was read once more. T8 and U1 belong to the drawing of
the whole macro, and U2 and U3 to the range-scaled bias, so they stay open here. U5 is held
by the macro's own configuration when the macro is drawn. The last column names the run that
now covers each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - T1
     - Each output-stage device carries 1.30 mA at tt through one 0.32 um second-metal strap
       and single via2 and via3 cuts (0.48 mA a cut), and the supply trunks are 0.3 um wide.
     - serious
     - Every wire and via array is sized for its current at the hottest condition, with the
       current written beside the call. Large devices leave by several drops and the supplies
       are at least 1.5 um wide.
     - wire bench (row wire_current, no conductor over its limit and no uncovered shape at 1.62 and 1.98 V, worst 84.8 % and 92.0 %, CI run on 42c8e52), and ``make core-rc`` with wire resistance
       (avdd 18.1 mV and avss 17.7 mV from the pins, spreads 9.8 and 15.9 mV, drvp and drvn 8.8 and 8.9 mV, on 42c8e52)
   * - T2
     - The spine band runs inp beside outn (12.9 fF, its twin 0.10 fF), and that one stray
       sets 18 % of the 800k bandwidth.
     - serious
     - The core is drawn as two mirror images about one axis, with the input pair on the axis,
       the inputs short between avss shields and the outputs on the outer edges.
     - ``make twins`` in make test (every twin within 3.1 %, no input coupled to an output), ac bench at every range
   * - T3
     - The guard rings are local interconnect tied at one end, about 4 kOhm from the far end.
     - serious
     - Every ring is strapped on first metal with a contact at most 0.9 um apart and tied to
       its supply at the corners and at least every 20 um.
     - the layout build's ring print (at most 27.5 Ohm from a ring point to the supply pin, on the pair ring)
   * - T4
     - The two ladders' taps alternate on adjacent tracks, so t6 is 70.0 fF on p and 56.5 fF
       on n and one set of MIMs cannot fit both sides.
     - serious
     - Each side's taps are grouped on its own side in mirrored order, and the segment MIMs
       were refitted on the extraction.
     - ``make twins`` (every tap within 0.01 %)
   * - T5
     - The loop bench read phase margin on the schematic ladders, whose closed-loop bandwidth
       is about half the extracted core's at 50k to 800k.
     - serious
     - caetia_core has the pins drvp and drvn beside outp and outn, the macro's SPICE joins
       them, and Tian's probe sits between them on the extracted core.
     - loop bench on the extraction at five corners (pm_diff at least 60.6 deg, pm_cm at least 69.9 deg, gbw_ratio at least 7.8, CI run on 42c8e52). The first version also held
       the probed copy's bandwidth against the macro's, which could not fail (W1)
   * - T6
     - The offset row steps the DAC from the deck, so a swapped comparator still passed it,
       and the channel accepted about 4 LSB of error.
     - serious
     - The channel bench finds the ideal code from operating points at neighbouring codes and
       prints the self-trim's code error and trimmed offset.
     - rows channel_code_error and channel_trimmed (code error 0 at every corner and sample, trimmed offset at most 0.48 mV, CI run on 42c8e52)
   * - T7
     - ``dec 40 1k 50meg`` ends at 47.3 MHz, so the noise rows integrated short of 50 MHz.
     - medium
     - The noise bench sweeps to 100 MHz and integrates from 1 kHz to exactly 50 MHz,
       interpolating at the edge.
     - noise bench (9.81 nA worst at 20k, 0.99992 nA at 800k and tt, CI run on 42c8e52), known-answer tests on a flat and a one-pole density
   * - T9
     - The model fault moved the model's 20k bandwidth from 51.4 to 23.6 MHz, but no row held
       a model figure to the specification.
     - medium
     - A row holds the model's own 20k bandwidth to 35 MHz at every corner.
     - row model_bw_20k (42.3 MHz worst, at ss_hot, CI run on 42c8e52)
   * - T10
     - model/caetia_tt.params came from no named run, and its dead time was 19.3 ns against
       33.4 ns from the tt fit.
     - medium
     - ``make model-params`` writes the file with the commit it ran on, and the model bench
       prints at tt the largest change between its fit and the committed file.
     - row model_params_current (0 % at tt, CI run on 42c8e52; 1075 % under swapped_segment_mims)
   * - T11
     - swapped_comparator was caught only because the channel withheld its pulse figure.
     - medium
     - The channel always prints pulse_kohm, and the fault names the offset row.
     - fault swapped_comparator on channel_trimmed_typ
   * - T12
     - The datasheet compared the model's least-squares trim step with the transistors' single
       step from code 15 to 16.
     - low
     - Both are read as the mean step over the same six codes.
     - datasheet table
   * - U4
     - At ss, 85 C, 1.62 V with R and C low the core draws 1.75 times its tt current, so wires
       sized at tt are too thin.
     - serious
     - Wires are sized at that condition, and the current check reads its operating point at
       both supply ends.
     - as T1

Review of the mended core
-------------------------

The mended core (mirror images, current-rated wiring, strapped rings, the drvp and drvn pins,
the loop on the extraction) was reviewed as built, with the drawn core and its checks read
side by side with the benches and the model. The last column names the run that now covers
each finding.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by, result
   * - W1
     - With the probe at 0 V the loop bench's opened copy and the macro beside it are one
       circuit, so loop_bw_match read 1e-5 to 7e-5 % and still passed with the next stage's
       0.5 pF taken off the copy. The macro cost 20.7 s of the 23.7 s of CPU of each run.
     - medium
     - The macro left benches/loop.sp and the row went with it. A test compares the copy with
       spice/caetia.spice and benches/macro.inc instance by instance, and the known loop's
       test asserts pm_diff, pm_cm and the GBW.
     - tests/test_loop_copy.py fails on a copy without its 0.5 pF loads (and on a swapped
       comparator, a probe on the wrong side, a wrong range select). Loop bench at ss_cold:
       149.5 s of CPU before, 35.8 s after, with the same figures
   * - W2
     - Under swapped_segment_mims the model bench refits from the faulty transistors, so
       model_bw_20k passed at tt, and the fault reran the model at every corner.
     - medium
     - The fault names model_params_current, which runs at tt only and compares the fit with
       the committed parameters.
     - fault swapped_segment_mims_model (1075 % at tt, CI run on 42c8e52)
   * - W3
     - No row could see the half-LSB cell, and at ss_cold with no mismatch the search dropped
       code 22, where the comparator should have read +0.15 mV.
     - serious
     - The comparator's tail edge pulled about 16 mV of common-mode charge from outp and outn,
       and the amplifier turned 0.4 mV of it differential at every compare. 10 kOhm of
       res_high_po and 0.8 pF of MIM now sit in front of each comparator gate. Rows hold the
       half cell's share of a step between 0.4 and 0.6 and the trimmed offset to 0.6 of the
       corner's step, and the mismatch samples' 2.7 mV is derived from this core's largest
       step (1.261 mV at ss_hot).
     - rows half_share (0.506 to 0.507), channel_trimmed_share (at most 0.39, at ss_hot), channel_trimmed_typ and
       channel_trimmed (0.48 mV in the channel, 2.25 mV worst of the 100 trim samples, CI run on 42c8e52)
   * - W4
     - The current check read only the script's notes. The four supply spines narrowed from
       3.6 to 0.5 um left the notes byte for byte the same, and the row still read
       overloaded = 0.
     - serious
     - Each record carries its box. The wire bench measures the drawn width and counts the
       cuts inside each box on the GDS, KLayout's extraction gives every shape its net, a shape
       of a current-carrying net outside every record is counted, nets are summed per trim
       code, and the rows run at 1.62 and 1.98 V.
     - rows wire_current and wire_uncovered (no conductor over its limit and no uncovered shape at 1.62 and 1.98 V, worst 84.8 % and 92.0 %, CI run on 42c8e52). tests/test_wires.py narrows the four
       spines in a copy of the drawn core's GDS and sees each one overloaded
   * - W5
     - The core's script searched up to 40 um for clear columns, so the halves were mirrors
       only where the search agreed (340 of 2923 um2 of met4 on one side only).
     - serious
     - Every drop, link and ring tie stands at a place computed from the device columns and
       the row origins. The clearance searches and the routing layer (route_pins,
       free_near, clear_m3, nearest_track, draw_tracks and the search windows) are gone:
       each row draws its own drops, and each track is drawn once between the places listed
       for it. The DAC's half-unit switch and the mirror's diode moved into the p side's own
       rows, and a link that one side has gets a stub on the other side. Both sides run the
       same procedures with the same figures. Still open: the script is 1433 lines, not
       well under half of the 1505 of the searched one, and the link columns and tie shifts
       are tables set by hand.
     - ``make mirror`` in make test: no area on one side only outside the p side's own
       rows, the detector and the 6 um band at the axis (on 284b575, and the same GDS on
       2306484). ``make twins``
   * - W6
     - The wire-resistance study had no nodeset, took about 25 CPU-minutes of gmin stepping,
       and its result was written nowhere.
     - medium
     - benches/core_rc.sp and benches/core_ac.sp take the nodesets of benches/macro.inc. The
       study holds the supply drops to 30 mV and the spreads to 20 mV, and the README gives
       its figures.
     - ``make core-rc`` (avdd 18.1 mV and avss 17.7 mV from the pins, spreads 9.8 and 15.9 mV, drvp and drvn 8.8 and 8.9 mV, on 42c8e52)

Lesser findings of this review:

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Finding
     - Change
     - Covered by, result
   * - The wire row ran at 1.62 V only, where the core draws 7.29 mA against 7.90 mA at 1.98 V.
     - Both wire rows run at both supplies.
     - wire bench (7.90 mA from avdd at 1.98 V, worst conductor 92.0 %, CI run on 42c8e52)
   * - The pair ring's avss tracks had one tie, about 35 to 40 Ohm from the supply.
     - Each bottom track of the pair ring is also tied straight down to the avss strap
       (1 um of met3, two via3 cuts at each end), and the ring print runs to the supply
       pin.
     - ring print of ``make layout``: 27.5 Ohm worst, pair ring (an upper bound, best single path)
   * - The failure note on the o1 links added worst cases of different codes (1.44 mA).
     - Corrected. Both loads carry 1.155 mA at either code, and nets are summed per code.
     - doc/failures.rst
   * - The wire table's net names were not checked.
     - Every record's net must be the net that the extraction of the GDS gives the shapes
       under its box, and a net of the extracted core.
     - tests/test_wires.py
   * - The README and the pending list quoted figures of an older run.
     - Refreshed from the CI run named in the README.
     - README, signoff/pending

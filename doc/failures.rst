Design failures
===============

Each entry is a failure met while building caetia: what failed, why, and what changed. The
figures of the first four entries come from block benches run while the cells were designed,
which are not kept in the repository. The others come from the project's own benches, named in
each entry.

Amplifier stuck with a starved tail
-----------------------------------

The first-stage loads of caetia_fda were split into a fixed part and a part driven by the
CMFB. The amplifier then had a second stable state with the tail starved and the output
common mode at 0.73 V, from which the CMFB could not pull it. All of the load current is now
set by the CMFB, and the CM start-up branch covers the zero-current state.

Input pair in triode at full scale
----------------------------------

With a standard-threshold PMOS second stage, 1.2 mA needed a source-gate voltage of 1.18 V
at ss, -20 C, 1.62 V, which put the first-stage outputs at 0.44 V. With the input common mode
0.25 V up at full scale the input pair went into triode and the loop gain fell to 31.6 dB.
The second stage is now pfet_01v8_lvt (360 um by 0.35 um), which keeps the first-stage
outputs near 0.90 V and the loop gain at 49 dB at full scale.

Comparator offset from a drain precharge switch
-----------------------------------------------

A minimum PMOS precharging the drains of the comparator's input pair added about 1 mV of
offset in the sensitivity runs. Those nodes now reset through the latch devices.

A MOSFET geometry with no valid model
-------------------------------------

nfet_01v8 at W = 4 um, L = 1 um, nf = 2 stops the model's parameter check (Dsub below zero).
That geometry is not used.

Loaded gain read through the loop probe
---------------------------------------

The first loop bench (benches/loop.sp) took the amplifier's gain as output over input voltage during the
voltage injection, and read a GBW of 230 MHz at 20k falling to 100 MHz at 800k. The probe's
own injection drives current into the amplifier's output, so that ratio is not the gain. The
gain and output impedance are now separated from the two injections, which gives 434 to
471 MHz, and a test on a loop of known gain checks it.

Self-trim losing a clock edge
-----------------------------

In the first runs of the channel bench (benches/channel.sp) the gate-level controller skipped or mistook a clock edge, so the
search ended one step short with trim_done low. The same netlist ran correctly alone, and the
failure moved between mismatch samples when the time step or the integration method changed.
In the failing runs one flip-flop's output started to switch and fell back inside one 0.4 ns
step, with node voltages above the supply. ngspice's trapezoidal steps were too long across
the flip-flops' internal transitions while the analog part set the pace.
Gear integration alone moved the failure to other samples. The channel bench now runs the
search with Gear integration, a truncation-error factor of 1 (trtol) and steps of at most
0.5 ns, and all three mismatch samples and every corner then finish their search with
trim_done high. The standalone controller and its Icarus test were correct throughout.

The first channel runs also put 5 pF of tester load on each read-back pin. A dfrtp_1 that
drives its own next-state logic and a pin directly then switches in 35 ns, which made the
step-size trouble worse. The bench now loads each pin with 50 fF, the next cell and its wire
inside a chip, and a pad buffer is expected between the macro and any package pin.

Operating point of the noise bench at ss_cold
---------------------------------------------

At ss, -20 C, 1.62 V and the 20k range the noise bench's operating point did not converge by
gmin or source stepping, and ngspice fell back to a transient operating point (signoff noted
it). The figure agreed with a converged run, so the fallback only cost trust. A nodeset of
outp, outn, inp and inn at 0.95 V, the first-stage outputs at vdd - 0.65 V and the CMFB gate
at vdd - 1.1 V now sits in benches/macro.inc, which every channel deck includes. With it the
noise deck converges on its first Newton pass at ss_cold and ss_hot, and without gmin
stepping at tt (``signoff sim signoff/caetia.toml noise --corner ss_cold,ss_hot``).

Differential loop short of phase at ss transistors with low R and C
-------------------------------------------------------------------

At ss, -20 C, 1.62 V with R and C low, pm_diff was 51.0 deg at 200k and 400k and 52.4 deg at
800k (loop bench, schematic). Splitting the loop gain into the amplifier and the feedback
factor showed the amplifier near -85 deg at crossover and the feedback factor near -35 deg
from 10 to 200 MHz. The segments have unequal time constants (20k with 147 fF against 100k
with 258 fF at this corner), so the fast first segment leaves a resistive part in the
feedback impedance that the MIMs of the upper segments cannot cancel. Raising those MIMs by
30 % gained only 4 to 5 deg and halved the bandwidth of the upper ranges.

The nulling resistors (RZP, RZN) were raised from L = 1 um to L = 4 um of res_high_po_5p73,
about three times 1/gm2. The zero then moves into the left half-plane near 300 MHz and gives
the amplifier phase lead at the crossovers of every range. Cf of the 20k range went down from
191 to 175 fF to keep its bandwidth, and the MIMs of segments 2 to 6 went up by 10 to 20 %.
pm_diff is now at least 60.6 deg at ss_cold_rc_low and at every range and corner (loop bench,
schematic). The cost is bandwidth on the upper ranges (see the datasheet figures in the
README).

Gain-bandwidth read past the lead zero
--------------------------------------

With the lead zero in place the amplifier's gain flattens near 3 above about 300 MHz, so its
first unity crossing moved out to 1.3 GHz and gbw_ratio jumped from 8 to 25 at 20k. That
figure no longer said anything about the amplifier's gain-bandwidth. The loop bench now reads
the least product of gain and frequency between 10 and 50 MHz, on the single-pole slope, which
gives 370 MHz at ss_hot and 650 MHz at ss_cold_rc_low. A test on a known pole and zero holds
the measure (tests/test_post.py).

CMFB tail out of headroom
-------------------------

The CMFB tail (M9 of caetia_fda) was 21 to 30 mV above its saturation voltage at ss_hot,
ss_cold and ss_cold_rc_low, because the error-amplifier pair (20 um by 0.5 um) needed most of
vocm as gate-source voltage. The pair is now 40 um by 0.25 um, which adds 22 to 44 mV.

Beta multiplier in triode at 1.62 V
-----------------------------------

The 8/2 standard PMOS mirror of caetia_bias needed 1.39 V of Vsg at ss_cold, so the
multiplier's NMOS (MN2) sat 37 mV above its saturation voltage there and in triode at ss_hot.
The mirror is now pfet_01v8_lvt of 16/2, and MN2 keeps at least 392 mV at 1.56 V and every ss
corner. The larger drain voltage of MN2 raised the core current by about 10 %, so R1 went from
4.8 to 5.1 um, which brings the amplifier's bias back to 20.2 uA at tt.

Power-down leakage with avdd above dvdd
---------------------------------------

With avdd at 1.98 V and pd driven from a 1.62 V dvdd, the minimum-length PMOS of the bias
block's pd inverter (MI1, 1 um by 0.15 um) saw -0.36 V of gate drive and leaked 0.75 uA at tt
and 85 C and 3.3 uA at ff and 85 C. MI1 is now 0.42 um by 4 um, and the whole macro draws
0.025 uA at tt and 0.087 uA at ff (idd bench, 85 C, avdd 1.98 V, dvdd 1.62 V).

False comparator decisions at ff_cold
-------------------------------------

Three of the 30 mismatch samples at ff_cold read -3.3 to -3.8 mV in the cmp bench, which made
the sigma 0.96 mV. A 2 ns step across the precharge edge flipped the SR latch while set and
reset were both low. The same samples gave ordinary values with 0.1 ns steps or with
trtol = 1, which the cmp bench now sets.

Miller capacitors clipped by the MIM generator
----------------------------------------------

Magic's cap_mim_m3_1 generator limits each side to 30 um, so the 38 um Miller capacitors came
out at 30 um without an error. Each is now drawn as two units of 24.1 um by 29.96 um with the
same area, and LVS matches them against the single 38 um device of the schematic.

Snake resistors against the schematic's pieces
----------------------------------------------

A two-strip snake of res_high_po extracted as one resistor of L = 24.19 um where the schematic
had 28.22 um, because the generator's l is the strip height. Every piece is now drawn as a
single straight resistor and joined to the next by metal, and every length matches.

Tap capacitance of the drawn ladders
------------------------------------

On the first extraction each ladder tap carried 65 to 164 fF of wiring capacitance, mostly
coupling to its neighbours and to the twin ladder's taps, against the 10 to 18 fF of the
schematic's estimates. The step overshoot rose to 6.5 % at 800k (ss_cold_rc_low) and 5.2 % at
20k (ss_cold), and the closed-loop peaking at 800k to 1.85 dB, although the schematic had no
overshoot above 4 %. Moving each gate row's output track away from the tap tracks helped the
upper ranges. The segment MIMs were then refitted on the extraction (segment 6 from 160 to
280 fF, segment 1 from 175 to 190 fF), and the nulling resistors went from L = 4 to 2.5 um,
which lowers the closed-loop zero at 20k. The worst overshoot on the extraction is now 3.8 %
at 20k and ss_cold, with 39.9 MHz at ss_hot.

A nodeset on a node that the extraction renames
-----------------------------------------------

A nodeset on the CMFB gate (xdut.xcore.xfda.cmfb) voided every run on the extracted core with
a syntax error, because the flat extraction names that net xfda_cmfb. The nodeset now names
only nets that are ports of caetia_core or its top-level nets (outp, outn, inp, inn, o1p,
o1n).

A sweep option that adds to a row's own conditions
--------------------------------------------------

The first crossings runs passed ``--at rsel=0`` to keep the power-down row at 27 C, but
signoff sim merges ``--at`` with a row's own ``at`` and only replaces the keys given, so the
run still moved to 85 C, and the 1.56 V startup row moved its runs off the crossing's supply.
Every crossing call now gives the crossing's own temperature and both supplies.

Model wake-up fitted to the whole approach
------------------------------------------

The first model bench fitted the wake-up's dead time and time constant to the output common
mode between 90 % and 5 % of its swing. The transistors do not approach exponentially there:
after about 60 ns of dead time the outputs slew and ring for 40 ns, and only then settle
exponentially. The fitted model woke in 0.35 us against 0.17 us on the transistors at tt. The
fit now takes the settling tail alone, from 5 % down to 0.05 % of the swing and after the last
overshoot, where the 1 mV of the wake-up row lies. The model then woke in 0.178 us against
0.173 us.

Model noise at 800k with a rising term in f squared
---------------------------------------------------

The first noise fit took white, 1/f and a part rising as f squared, all by least squares on
the input-referred density. At 800k the transistors' input-referred density rises about as the
square root of f between 1 and 30 MHz, which no f squared term follows, and the model gave
1.02 nA against 1.42 nA (28 % low). White and 1/f are now fitted below a third of the range's
bandwidth, and the rising part is scaled so that the output noise integrated through the
transistors' own gain matches. The model now gives 1.47 nA against 1.42 nA.

Noise integral cut at 39.8 MHz
------------------------------

The model bench's noise sweep ran ten points a decade from 1 kHz to 50 MHz, and its last point
fell at 39.8 MHz. The integral missed the top fifth of the band and read 8.4 nA at 20k, where
the noise bench reads 9.3 nA. The sweep now runs to 63 MHz and the integral interpolates the
band edges in log-log.

Planted MIM fault that broke the layout
---------------------------------------

The first version of the planted circuit fault made the 20k segment MIM 13.27 um square in
the schematic and the layout script. The first MIM row of caetia_core grew by 7.3 um, and the
extraction shorted outp and outn to the substrate, so the fault tested the layout script and
not the circuit. The fault now swaps the 20k and 50k segment MIMs, which keeps the row's width.

Icarus crash on a seed in an array
----------------------------------

The model first passed each 1/f generator's seed to its draw as a word of an integer array.
vvp crashed with a segmentation fault at the first draw. Each seed now goes through a scalar
before the draw and back after it.

A test_en pulse between two clock edges
---------------------------------------

The logic bench found that test_en going low for 100 ns between edges 5 and 6 of a search
did not abort it. No edge saw test_en low, and when it rose again cmp_clk fired a second
compare in the same low phase of clk, while the DAC was switching back from the trim pins.
The search finished with trim_done high and code 11 where 13 was right. test_en low now
clears the run synchronizer at once, as pd does, so the next edge aborts the search.

Noise integral cut at 47.3 MHz
------------------------------

The noise bench swept ``dec 40 1k 50meg``, which ends at its last whole point, 47.3 MHz, so
noise_20k and the 800k stretch row left out the top of the band. At tt the bench read 9.06 nA
at 20k and 1.420 nA at 800k. The deck now sweeps to 100 MHz and writes the output density and
the gain, and post.py integrates the squared density from 1 kHz to exactly 50 MHz as a power
law between points. The same run gives 9.27 nA and 1.422 nA, and the worst corner of noise_20k
(ss_cold_rc_low) moves from 9.53 to 9.79 nA. Cut at 47.3 MHz, the integral in post.py reads
9.056 and 1.420 nA, within 0.01 % of ngspice's own onoise_total.

Self-trim judged by a missing figure
------------------------------------

The channel bench withheld the pulse figure when trim_done was low or the trimmed offset
exceeded 5 mV. With the comparator's inputs swapped (the planted fault swapped_comparator) the
search ran to code 0 and left 21.95 mV at tt, while the pulse still read 19.89 kOhm, so
channel_typ failed only for want of a value. The 5 mV limit also let a search end about four
codes from the right one. The bench now finds the ideal code from operating points at
neighbouring codes in the same run, prints the code error and the trimmed offset, and always
prints the pulse figure. Rows of the project's own hold the code error to 1 and the trimmed
offset to 2.75 mV, and the fault now fails the offset row (code 0 against an ideal code of 20
at tt).

Ideal-code search walking away from the gap
-------------------------------------------

The first ideal-code search in the channel bench took the sign of its next move from the wrong
side, so when the least |Vod| lay at the upper end of the codes already looked at, it moved
down onto them. Under swapped_comparator it looked at codes 0 and 1 and then ran its rounds
without a new operating point, and printed no ideal code. The direction is now taken toward
the missing neighbour, a jump that lands on a code already looked at falls back to that
neighbour, and the search stops if a round adds no code. tests/test_post.py runs the deck's
own search on a linear stand-in for the DAC from both sides, at both ends of the range and
with an uneven step.

Model parameters from an older design
-------------------------------------

model/caetia_tt.params had been written at an earlier commit (cc41f84) and carried no record of
its run. Against a fresh fit at tt its wake-up dead time was 19.3 ns instead of 31.4 ns, and
the largest change of any parameter, as the model bench now reads it, was 56 % (dead time,
against its time constant). The logic bench and the OTDR study read that file. ``make
model-params`` now writes the commit that it ran on into the file's header, and says so when
the tree had uncommitted changes. The model bench prints the largest change against the
committed file at tt, which row model_params_current holds to 1 %. The file was regenerated
on a885701, and the change is now 0.

Model trim step against the transistors' major carry
----------------------------------------------------

The datasheet showed the model's trim step 7 to 13 % below the transistors' at every corner.
The model's step is the least-squares slope over codes 0, 8, 15, 16, 24 and 31, while the
transistors' figure was the single step from code 15 to 16, where the DAC's binary cells
carry. At ss_cold that step is 1.111 mV against a mean of 0.968 mV. Both figures are now the
mean step, read by one function on the model and on the transistors, and the carry is
printed apart (trim_carry_spice_mv).

Slow operating points in the model bench
----------------------------------------

At tt every operating point of the model bench (one for each .ac, transient and .noise, and
eight for the trim codes) failed Newton from the nodeset of benches/macro.inc. Dynamic gmin
stepping failed after it, and true gmin stepping took about 11 s each, so the bench used
302 CPU-seconds at tt against 132 at ss_cold. A test with only the operating point showed
that a starting value of 1.0 V on vocm is enough (48 Newton iterations, 0.5 s), and the
model deck now sets it. Skipping to source stepping (gminsteps=0) was tried first: source
stepping failed at most ranges, and ngspice fell back to transient operating points, which
the bench now refuses.

At ss_hot and ff_cold the operating points still need true gmin stepping. There the
comparator's output latch rests near mid-rail (cmp_q about 0.8 V, with set and reset both
low), and Newton converged from a nodeset only when it covered both the comparator's and the
controller's internal nodes, which synthesis renames. The bench takes about 230 and 270 s at
those corners.

Wake-up transient sensitive to its operating point
--------------------------------------------------

After the change above, the transistors' wake-up time in the model bench at ss_cold moved
from 0.2294 to 0.2346 us (2.3 %), with an operating point that agrees to every printed digit.
During the slew the two records differ by up to 230 mV at 420 to 450 ns and meet again below
1 mV. The bias restarts from a state with almost no current, so rounding-level differences
in the starting point move the restart by a few nanoseconds. The other corners moved by at
most 0.3 %. The wake-up figures of the model bench carry about that spread, which is small
against the 1 us of the wakeup row.

Supply tracks run through the ladder MIMs
-----------------------------------------

The first build of the mirrored core extended every avss track to the supply spine at the
outer edge, the pair's ring tracks too. Those ran on fourth metal through the ladder MIMs'
top plates and the tap channel, and LVS found avss, ib_fda and the taps as one net. Only the
rows that start at the outer edge now reach the spine. The pair's ring reaches avss through the
shield between the inputs.

Tail halves across the axis
---------------------------

With 30 fingers of 6 um each, the two tail halves of row A ran past the axis into each other,
and the gate straps of one half touched the diffusion of the other. The halves now have 24
fingers of 7.5 um and the CMFB tail halves 6 fingers, so row A ends 1.6 um short of the axis.

Ladder bank over the avdd spine
-------------------------------

The ladder has 33 pieces, not 31, so at a pitch of 1.55 um its last piece and the t6 riser
landed on the avdd spine. Magic reported avdd shorted to both ladders' t6. The pitch is now
1.4 um, which leaves the bank 4.3 um inside the spine.

Ring over the last device of a row
----------------------------------

After the devices of a row were packed closer, the ring's right side was still drawn 0.6 um
left of the point where the next device would start. That put the ring's tap and first metal
on the last device's outer diffusion column, and the pull-down's drain (st) joined avss and,
through the n-well, avdd. The ring now ends 0.95 um right of the last strap.

Split bias diode
----------------

The bias mirror's diode was first split into two halves of 3 um, one on each side. Every
mirror finger is 7.5 or 8 um wide, and the narrow diode's higher threshold raised every mirrored
current by 12 % (output stage 2.49 mA against 2.20 mA in the schematic, at ss, 85 C and low R
and C). The diode is one device of 6 um again, beside the p side's sink.

Dummy MIM pad on inn
--------------------

In the extraction the dummy detector's top-plate pad adds 17 fF from inn to avss, and inn
came to 59.4 fF against 42.5 fF on inp. The bare plate on the p side now carries a
fourth-metal pad of the same outline on inp, and the inputs agree within 0.2 %.

Segment MIMs fitted on the old extraction
-----------------------------------------

The mirrored core has 30 to 80 fF less on each tap than the first drawing, so the old segment
MIMs overdamped every range: 0.4 % overshoot and 48.1 MHz at 20k and tt, against 50.5 MHz
before. The first refit was made on an extraction with the old MIM outlines and a bias that was
12 % too high. Built, it gave 6.0 % overshoot at 200k and ss, -20 C. The second pass was fitted
on the built layout and holds about 3 % at every range there.

Phase margin of the schematic ladder
------------------------------------

The refitted segment MIMs are sized for the extracted ladder, whose taps carry 23 to 69 fF.
The loop bench builds the core from the schematic leaves, which have none of that, and there
pm_diff falls to 50.6, 36.3 and 29.6 deg at 200k, 400k and 800k at ss, -20 C. The same deck
with the extracted core, the probe between drvp/drvn and outp/outn, reads at least 60.4 deg at
every range at ss, -20 C, ff, -20 C and ss, -20 C with low R and C, and the extracted core's
step overshoot is at most 3.1 %. The loop therefore has to be read on the extracted core.

First-stage output links at the via limit
-----------------------------------------

The wire bench (benches/wires.py) found 25 conductors of o1p and o1n between 100.1 % and
102.9 % of the kit's DC limits at ss, 85 C, 1.62 V with R and C low, with 1.44 mA on each
first-stage output at trim code 0 or 31. This note first put that down to the DAC, whose units
all sit on one side at those codes. The cause was in the bench: it took each device's larger
drain current over the two codes and only then added the devices of a net, so a net's current
mixed the pair at one code with the DAC switches at the other. Taken one code at a time, each
load carries 1.155 mA at code 0 and at code 31, within the 1.44 mA of three via3 cuts. The
links had been made to pass by naming the pair and the DAC switches as their carriers instead
of the net, which hid the bench's error. The bench now adds the currents of each net at one
code and takes the larger code afterwards, and tests/test_wires.py holds a case where the two
ways differ. The worst o1 conductor is at 82.5 % of its limit at 1.62 V and 89.8 % at 1.98 V.

Magic without the kit in a bare environment
-------------------------------------------

The first `.ci/run` in a clone with a new HOME and no PDK_ROOT in the environment stopped at
the layout, because the kit's magicrc reads PDK_ROOT from the environment and fell back to a
path under HOME. The Makefile now exports its PDK_ROOT (default /opt/pdk).

Current check that read the script's notes
------------------------------------------

The wire bench judged only build/layout/caetia_core.wires, in which the layout script wrote
each conductor's width beside the call that drew it, and the cut count of each kit device's
columns from a formula. With the four supply spines narrowed from 3.6 to 0.5 um in the
script the file stayed byte for byte the same, and the wire row still read overloaded = 0.
Each record now carries its box, and the bench measures the narrowest drawn width and counts
the cuts in that box on the GDS, after KLayout's extraction has given every shape its net. A
shape of a current-carrying net outside every record is counted (wire_uncovered), and a test
narrows one spine in a copy of the drawn core's GDS and must see the spine overloaded.

Operating point of the wire-resistance study
--------------------------------------------

The study of the core with wire resistance (make core-rc, about 100,000 resistors) had no
nodeset, and its operating points went through dynamic gmin stepping, about 25 CPU-minutes in
all. The bandwidth run alone was still stepping after 10 CPU-minutes when it was stopped.
Both decks (benches/core_rc.sp and benches/core_ac.sp) now take the nodesets of
benches/macro.inc (outp, outn, inp, inn and vocm, and o1p and o1n, which keep their names in
both extractions), and Newton converges from them directly. The spread run takes about a
minute with its extraction and the bandwidth run about four, most of it the ac sweep. The
capacitance-only bandwidth row gives the same 40.6 MHz at ss_hot as before.

Search dropping a code by the comparator's kickback
---------------------------------------------------

At ss, -20 C, 1.62 V with no mismatch the channel bench's search ended at code 21, while its
own operating points put the least offset at code 22 (-0.28 mV). With the half-LSB cell's
0.44 mV on top, the comparator had +0.15 mV to read at code 22 and should have kept the bit.
We ran the search once more with outp, outn and the comparator's internal nodes saved. Vod was
+0.154 mV and had settled to within 1 uV 60 ns before the compare. When the tail switch closed,
the input pair's gate capacitance pulled the common mode of outp and outn down by about 16 mV,
and the amplifier turned about 0.4 mV of that into Vod within the first nanosecond. The shift
was negative at every compare, whatever the sign of Vod, so the latch resolved -0.26 mV and
dropped code 22. With the comparator's inputs copied by ideal buffers the same search kept
code 22, and with the clock at the rated 2 MHz instead of 4 MHz it dropped it again, so the
clock was not the cause. These were copies of the channel deck on 532fe82, run once at
ss_cold with `signoff sim` and not kept in the repository.

caetia_cmp now has 10 kOhm of res_high_po (10.8 um) and 0.8 pF of MIM (20 um by 20 um) in front
of each gate of its input pair, which holds the kick on the comparator's side. A trial with
20 kOhm settled too slowly, and the kick of the previous reset, whose sign follows the previous
decision, was still 0.15 mV at the next compare. With 10 kOhm the shift at the compare is
about 0.02 mV. The channel bench (`signoff sim signoff/caetia.toml channel`, on the circuit
and deck of 7f16a48, with its mismatch samples at tt and ss_cold and with `--samples 0` at the
other corners) now finds the ideal code at every corner:

.. list-table::
   :header-rows: 1

   * - Corner
     - Code and ideal code
     - Offset after trim (mV)
     - Step at the code (mV)
     - Offset over the step
   * - tt
     - 20
     - 0.393
     - 1.013
     - 0.388
   * - ss_hot
     - 21
     - 0.443
     - 1.122
     - 0.395
   * - ss_cold
     - 22
     - 0.281
     - 0.864
     - 0.325
   * - ff_cold
     - 20
     - 0.061
     - 0.939
     - 0.065
   * - ss_cold_rc_low
     - 20
     - 0.245
     - 0.939
     - 0.261

The filter also takes the comparator's gate capacitance off the outputs. On the same circuit
the comparator's offset sigma is 0.693 mV over 30 samples at tt, pm_diff is at least 61.2 deg
at ss_cold and 60.7 deg at ss_cold_rc_low, bw_20k is 40.5 MHz at ss_hot and the overshoot at
ss_cold is at most 3.2 %.

A ring tie without its via3
---------------------------

With the conductor records carrying their boxes, the wire bench counts the cuts of each record
on the GDS, and it found no via3 under one tie of row A's ring on each side (x = 35.8 um and
its mirror, y = 40.1 um). The tie stood exactly on one of the strap's contacts, so the tap
contact, mcon, via1, via2 and via3 were stacked at one point. Magic keeps that stack in its own
database but writes no via3 for it to the GDS, so the tie ended on third metal and the ring
was tied at that corner through its first metal only. A tie that lands on a strap contact now
moves to the middle between two contacts. All 985 via3 records now find their cuts.

Pair ring tied through the input shield alone
---------------------------------------------

The pair ring's avss tracks reached the supply only through the 0.4 um second-metal shield
between the inputs, about 18 um long with single via2 and via3 cuts at each end, and its top
track only through the ring's own first metal. The printed 14.6 Ohm covered the path from a
ring point to its tie and stopped there. Each bottom track is now also tied straight down to
the avss strap on third metal (1 um wide, two via3 cuts at each end), across the detector's
plate and its bare twin, which are avss too, and the middle ties of the ring's short sides
also join the bottom track, which gives the top track a path to the exits. The build now
prints the path from a ring point to the supply pin (27.1 Ohm for the pair ring, the worst
ring, from `make layout` on commit dedf553). It takes the single best path and leaves out
parallel ones, so it is an upper bound.

The half-unit switch crowding the o1 link
-----------------------------------------

The DAC's half-unit switch and the bias mirror's diode sat in the shared rows E and G on the p
side alone, so the two sides' drawings differed there. Moving the switch into row F1 with its
own o1p track made that row reach x = 31.3 um, and the o1 link from row E to row H, which runs
at x = 28.8 um between the p side's rows and the sense resistor, had no room left
(`make layout` stopped on the search's error). The DAC reference's power-down device moved from
F1 to F2 beside the mirror's diode, which brings F1 back to x = 28.4 um.

Ring ties without their table
-----------------------------

The first build with ring ties at computed strap midpoints gave 491 third-metal spacing errors
in Magic's DRC and 41 in KLayout's. The row procedure took the row's name from a parameter
that its loop over the devices reused, so every ring was named after its last device and no
ring found its entry in the table of tie moves. The parameter was renamed and the same table
gives zero errors.

A strap contact that rounded differently on each side
-----------------------------------------------------

With every link and tie computed, `make mirror` still found 0.001 um2 of mcon at one contact
of row A's strap on each side (x = 17.82 um against the mirror of 17.825 um). The contact's
centre fell half way between two points of the 5 nm grid, and the floating-point error of its
position rounded its edges to different grid points on the two sides. The strap's contacts
are now put on the grid before their edges are drawn.

The CMFB load's pins on the p side's CMFB line
----------------------------------------------

On the p side the CMFB amplifier's drain is the CMFB line itself, so row B holds two tracks
of that net, and the CMFB load's gate took the nearer of them, the CMFB line's, while on the n
side it took its drain's track. The halves differed by 3.9 um2 of fourth metal and a drop.
The load's and its clamp's pins now keep to the drain's own track on both sides, and the p
side's join of the two tracks moved into the axis band, with both drain tracks running out to
it.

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

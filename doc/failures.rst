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

At ss, -20 C, 1.62 V and the 20k range the noise bench's operating point does not converge by
gmin or source stepping, and ngspice falls back to a transient operating point (signoff notes
it). The ac bench at the same corner converges, and the noise figure (7.87 nA) agrees with a
run whose first operating point did converge (7.87 nA). The bench now takes the midband
transimpedance from the noise run itself, so that only one operating point is solved. Which
node holds the solver back is not found yet.

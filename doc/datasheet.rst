caetia datasheet
================

caetia is a variable-gain, fully differential transimpedance front end for the avalanche
photodiode (APD) of an optical time domain reflectometer (OTDR) receiver. It is a SKY130 hard
macro for 1.62 to 1.98 V and -20 to 85 C. The APD's photocurrent flows into ``inp`` and comes
out as a differential voltage Vod = outp - outn = +I Rf, with Rf chosen among six ranges from
20 kOhm to 800 kOhm. At 20 kOhm the bandwidth is at least 35 MHz at every corner. A 5-bit
trim DAC cancels the output offset, a comparator and a small controller find the trim code on
the tester, and a power-down input lets the instrument sleep between acquisitions.

One two-stage Miller amplifier with common-mode feedback serves every range. Each side has a
tapped ladder of res_high_po segments from the input to the opposite output, with a MIM
capacitor across each segment. Transmission gates connect one tap of each ladder to its
output, so the segments beyond the tap hang from the driven output and not from the input.

Block diagram
-------------

::

               caetia_ladder (inp to outn): 20k 30k 50k 100k 200k 400k, a MIM across each
               segment, an lvt transmission gate from each tap to the output
            +--------------------------------------------------------------------------+
  APD --- inp                                                                          |
            +--> +in +-----------------------+ -out -----------------------------------+--> outn
                     | caetia_fda            |
            +--> -in | Miller, CMFB, pd      | +out -----------------------------------+--> outp
  0.35 pF - inn      +-----------^-----------+                                         |
            +--------------------|--- caetia_ladder (inn to outp) ---------------------+
                           caetia_trim_dac <-- code[4:0], half       s0..s5 --> both ladders

  caetia_bias --> 20 uA, 5 uA, vocm     caetia_cmp <-- outp, outn     caetia_ctrl <--> pins

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - inp
     - in
     - analog
     - APD anode. The photocurrent flows into the pin.
   * - inn
     - in
     - analog
     - Dummy input, balanced by a 0.35 pF MIM on chip. Leave it open.
   * - outp, outn
     - out
     - analog
     - Differential output around vocm (1.05 V typical). Each may drive 0.5 pF.
   * - avdd, avss
     - supply
     - analog
     - 1.62 to 1.98 V
   * - dvdd, dvss
     - supply
     - digital
     - 1.62 to 1.98 V, for the controller and the comparator. avdd and dvdd may differ by
       0.36 V either way.
   * - pd
     - in
     - dvdd
     - Power-down, active high
   * - range[2:0]
     - in
     - dvdd
     - 0 to 5 select 20k, 50k, 100k, 200k, 400k and 800k. Codes 6 and 7 select 800k.
   * - trim[4:0]
     - in
     - dvdd
     - Trim code in normal mode
   * - test_en
     - in
     - dvdd
     - Test mode: 20k range, the DAC takes the search code and the comparator is clocked
   * - clk
     - in
     - dvdd
     - Search clock, at most 2 MHz
   * - rst_n
     - in
     - dvdd
     - Asynchronous reset of the search, active low. Its release arms one search.
   * - trim_code[4:0]
     - out
     - dvdd
     - Search result
   * - trim_done
     - out
     - dvdd
     - High once the search has finished

The SPICE views flatten the buses (``range0``, ``trim_code4`` and so on).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Condition
     - Value
     - Note
   * - avdd, dvdd
     - 1.62 to 1.98 V
     - each, in any order
   * - Temperature
     - -20 to 85 C
     -
   * - APD capacitance on inp
     - 0.35 pF with 20 Ohm in series
     - matched by the dummy on inn
   * - Load on outp and outn
     - 0.5 pF each
     -
   * - Linear output range
     - Vod within +-0.5 V
     - 25 uA at 20k, 0.6 uA at 800k
   * - Search clock
     - at most 2 MHz
     - test mode only

Electrical characteristics
--------------------------

The table lists every row of the specification and of the project's own sign-off. Min and
Max are the least and greatest figure over the five corners (tt, ss_hot, ss_cold, ff_cold
and ss_cold_rc_low) and over the ranges or mismatch samples that the row holds. Typ is the
figure at tt, or the median of the tt figures where the row holds several. "Extracted core"
means that caetia_core was simulated from its capacitance extraction, with the bias block,
the comparator and the gate-level controller from their schematics. The phase-margin and
gain-bandwidth rows are read on the extracted core too, with the loop probe between the
output-stage drains (drvp, drvn) and the outputs that the ladders and the CM sense load
(outp, outn), and the comparator's offset on its own schematic.

.. include:: datasheet_table.rst

Typical curves
--------------

Each curve is drawn by ``scripts/datasheet.py`` from the run named in its caption.

.. image:: datasheet_tz.png

.. image:: datasheet_steps.png

.. image:: datasheet_noise.png

.. image:: datasheet_offset.png

.. image:: layout_core.png

The last picture is the drawn caetia_core (162.2 um by 170.5 um), made by ``make layout-png``
from the GDS that ``make layout`` builds as of commit d26d3cc. It is the layout, not an
extraction.

Power-down and wake-up
----------------------

With pd high every bias line is clamped, the supply current falls below 5 uA, and both
outputs are parked at avdd. The range and trim inputs keep their states, and a trim code
already found stays in trim_code. When pd falls the bias restarts, the amplifier's
common-mode start-up pulls the outputs down from avdd, and Vod settles to within 1 mV of its
final value within 1 us at every corner (0.20 us worst, at ss_cold, in the CI run on commit
42c8e52). The instrument can therefore assert pd between acquisitions and release it 1 us
before the next probe pulse.

A pd pulse during a search aborts it, as described below.

Trimming on the tester
----------------------

The search runs once per part, at 27 C and 1.80 V, with the APD disconnected or dark. The
half-LSB cell is on during the compares, so the residual offset after trim lies within half a
trim step (about 0.6 mV) plus the comparator's offset.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Step
     - Action
   * - 1
     - Set pd low, test_en high and clk low. range and trim are ignored in test mode.
   * - 2
     - Wait 2 us for the amplifier to settle at the 20k range.
   * - 3
     - Pulse rst_n low, then release it.
   * - 4
     - Give eight rising clk edges at 2 MHz or slower. Edges 1 and 2 pass the release through
       a two-flop synchronizer, edge 3 sets bit 4 on trial, and edges 4 to 8 each keep or
       clear one trial bit and set the next.
   * - 5
     - Require trim_done high. If it is low, the search was aborted and must be run again
       from step 3.
   * - 6
     - Read trim_code[4:0] and store it.
   * - 7
     - Set test_en low and apply the stored code at trim[4:0] from then on.

The comparator is clocked on the low phase of clk, so Vod has half a clock period to settle
after each trial code. pd high or test_en low during the search aborts it, clears the search
register and leaves trim_done low. A new search needs a new rst_n release. A finished code
stays in trim_code through later pd and test_en changes until rst_n falls again.

Connecting the APD and the next stage
-------------------------------------

The APD's anode goes to ``inp`` and its cathode to the APD's positive bias, decoupled to
ground near the macro. ``inn`` stays open, because the on-chip MIM dummy matches the APD's
0.35 pF. The ranges are compensated for that capacitance, and a larger detector has not been
simulated. The inputs sit near 1 V, so the APD sees its bias less about 1 V.

The next stage must take a differential input around 1.05 V with Vod up to +-0.5 V and load
each output with at most 0.5 pF. Photocurrent beyond full scale drives the amplifier into
overload. After 2 us of 10 uA into the 800k range, Vod is back within 1 mV in 2.8 us at the
worst corner (ss_cold).

The real-number model
---------------------

``model/caetia_model.sv`` is a real-number SystemVerilog model with the macro's pins. The
photocurrents on ``inp`` and ``inn`` are reals in amperes, ``outp`` and ``outn`` are reals in
volts, and the digital pins are logic. Each range is a midband transimpedance times a
second-order low-pass and a third real pole, stepped every 0.5 ns by the bilinear transform
prewarped at that range's -3 dB frequency. Seeded input-referred noise (white, 1/f and a part
that rises with frequency) is added at the input, the offset is the untrimmed offset less the
trim code times the trim step, and after pd falls the outputs leave avdd after a dead time
and approach their working point exponentially. The model carries the caetia_ctrl RTL, so the
trim search runs in it as on silicon.

The parameters come from the model bench (``benches/model.py``), which runs steps, .ac,
.noise, operating points and a wake-up on the transistors with the extracted core at each
corner, fits the model to them and writes them to ``caetia.params`` in its run folder.
``model/caetia_tt.params`` holds the typical corner's file and is regenerated by
``make model-params``. To run the model in Icarus::

    iverilog -g2012 -o caetia.vvp model/caetia_model.sv rtl/caetia_ctrl.sv your_testbench.sv
    vvp -n caetia.vvp +caetia_params=model/caetia_tt.params

``+caetia_quiet`` turns the noise off. The seeds are fixed, so a run repeats exactly.

.. include:: datasheet_model.rst

An OTDR study
-------------

``make otdr`` runs a 100 us OTDR trace through the model: backscatter from 8 km of fibre
(0.2 dB/km) with Fresnel reflections at a connector at 0.5 km and at the fibre end, 100 ns
probe pulses, and the APD's shot noise (M = 10, F = 5) drawn with fixed seeds, at 20k and at
800k. The first 10 us of the 20k trace also run on the transistors at tt with the extracted
core, in one ngspice thread. The figures below come from one ``make otdr`` run on the sources
committed in 4689920, with the runs one after another. They are CPU times and move by about 20 % with the
machine's load.

.. list-table::
   :header-rows: 1
   :widths: 60 40

   * - Run
     - CPU time
   * - Model, 100 us at 20k
     - 3.9 s
   * - Model, 100 us at 800k
     - 3.8 s
   * - Transistors, first 10 us at 20k
     - 1082 s
   * - Transistors' time per simulated us over the model's
     - 2786 (20k), 2906 (800k)

Over the first 10 us the model with its noise off differs from the transistors by 0.14 mV rms
(0.10 mV mean), and the backscatter levels agree within 0.1 mV of about 80 to 98 mV.

.. image:: otdr_trace.png

The picture comes from the same run. Its top and bottom panels overlay the transistors on the
model.

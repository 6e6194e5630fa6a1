# caetia

caetia is a variable-gain, fully differential transimpedance front end for the avalanche
photodiode of an optical time domain reflectometer (OTDR) receiver. It is a SKY130 hard macro for
1.62 to 1.98 V and -20 to 85 C. The photodiode drives `inp`, and a 0.35 pF MIM dummy on `inn`
balances it. A tapped res_high_po feedback ladder on each side gives six ranges from 20 kOhm to
800 kOhm on one two-stage Miller amplifier. A 5-bit current DAC trims the output offset, a
StrongARM comparator reads its sign, and a small controller runs the trim search in test mode.
Power-down stops every bias current between acquisitions.

```
             caetia_ladder (inp to outn): 20k 30k 50k 100k 200k 400k, a MIM across each segment,
             an lvt transmission gate from each tap to the output
          +-------------------------------------------------------------------------+
APD -- inp+                                                                         |
          +--> +in +-----------------------+ -out ----------------------------------+--> outn
                   | caetia_fda            |
          +--> -in | Miller, CMFB, pd      | +out ----------------------------------+--> outp
0.35 pF - inn+     +-----------^-----------+                                        |
          +--------------------|--- caetia_ladder (inn to outp) --------------------+
                         caetia_trim_dac <-- code[4:0], half        s0..s5 --> both ladders

caetia_bias --> 20 uA, 5 uA, vocm     caetia_cmp <-- outp, outn     caetia_ctrl <--> pins
```

A photocurrent I into `inp` gives Vod = outp - outn = +I Rf, where Rf is the selected range.

The [datasheet](doc/datasheet.rst) is written for the engineer who integrates caetia. It holds
the pins, the electrical characteristics over the five corners, typical curves, the power-down
timing, the tester trim procedure, and how to run the real-number model and an OTDR study.

## Results

From `.ci/run` in a clean clone with an empty HOME on commit 42c8e52 (2026-12-24), which ran
`signoff run` on both configurations in 29 min 36 s of wall time on 8 cores and 132
CPU-minutes (user 7689 s, system 231 s). Both ended SIGNOFF PASS. `.ci/run` ran once more,
in the same way, on commit 31a368d, whose core script was refactored to draw the same GDS:
every figure came out the same, in 28 min 47 s of wall time and 137 CPU-minutes (user 7945 s,
system 243 s).
`signoff/caetia_core.toml` holds zero DRC errors, an LVS match, and core_bw_20k at 40.6 MHz
worst (ss_hot) on the extracted core, and its layout fault is caught. In
`signoff/caetia.toml` every row is met at the five corners and its five planted faults are
caught. The 20k stretch row is printed unmet and gates nothing (signoff/pending). The 800k
noise stretch row is met at tt with no margin to speak of (0.99992 nA against 1 nA).

In the column "From", "extracted core" means that caetia_core was simulated from its
capacitance extraction, with caetia_bias, caetia_cmp and the gate-level caetia_ctrl from their
schematics (xschem leaves with junction areas, the controller as kit cells at transistor
level). The loop rows are read on the extracted core too, with Tian's probe between the
output-stage drains (drvp, drvn) and the outputs (outp, outn), and the comparator's offset on
its schematic. The model rows compare the real-number model with the extracted core, the half
cell's share comes from the model bench's operating points of the extracted core, the logic
rows run in Icarus, and the flow rows come from the routed controller.

| Row | Limit | Worst | Unit | Where | From | Status |
|---|---|---|---|---|---|---|
| Bandwidth at 20 kOhm | at least 35 | 40.527 | MHz | ss_hot rsel=0 | extracted core | met |
| Bandwidth at 20 kOhm, stretch | at least 60 | 50.978 | MHz | tt rsel=0 | extracted core | missed (stretch) |
| Step overshoot, every range | at most 5 | 3.2958 | % | ss_cold rsel=3 | extracted core | met |
| Phase margin of the differential loop, every range | at least 55 | 60.632 | deg | ss_cold_rc_low rsel=2 | extracted core | met |
| Phase margin of the common-mode loop, every range | at least 50 | 69.867 | deg | ss_cold_rc_low rsel=0 | extracted core | met |
| Amplifier gain-bandwidth over closed-loop bandwidth, every range | at least 4 | 7.8255 |  | ss_cold rsel=0 | extracted core | met |
| Beta-multiplier current after a supply ramp | at least 10, at most 40 | 13.975 | uA | ss_cold | extracted core | met |
| Output common mode against vocm after a supply ramp from 0 V | at most 50 | 5.9969 | mV | ff_cold | extracted core | met |
| Input-referred noise at 20 kOhm, 1 kHz to 50 MHz | at most 25 | 9.8144 | nA | ss_cold_rc_low rsel=0 | extracted core | met |
| Input-referred noise at 800 kOhm, 1 kHz to 50 MHz, stretch | at most 1 | 0.99992 | nA | tt rsel=5 | extracted core | met (stretch) |
| Differential output offset at 20 kOhm after trim | at most 5 | 2.2489 | mV | ss_hot sample 12 | extracted core | met |
| Differential output offset at 20 kOhm before trim (reported) | no limit | 0.19795 | mV | tt sample 1 | extracted core | measured (stretch) |
| Output offset step of one trim code (reported) | at least 0.5, at most 1.5 | 1.2614 | mV | ss_hot | extracted core | met (stretch) |
| Comparator input offset, sigma | at most 1 | 0.69312 | mV | tt, sigma of 30 samples | schematic comparator | met |
| Wake-up from power-down to within 1 mV at 20 kOhm | at most 1 | 0.20358 | us | ss_cold | extracted core | met |
| Analog supply current | at most 6.5 | 4.2484 | mA | tt | extracted core | met |
| Power-down current at typical process and 85 C | at most 5 | 0.027928 | uA | tt temp=85 | extracted core | met |
| Channel transimpedance from a 10 uA pulse after self-trim, typical | at least 19, at most 21 | 19.869 | kOhm | tt sample 1 | extracted core | met |
| Channel transimpedance from a 10 uA pulse after self-trim, every corner | at least 15, at most 25 | 16.199 | kOhm | ss_cold_rc_low | extracted core | met |
| Model 20 kOhm bandwidth against the transistors | at most 10 | 4.1856 | % | ss_hot | model against extracted core | met |
| Self-checking logic bench around the model, failures | at most 0 | 0 |  | tt | RTL and gate-level netlist | met |
| Logic outputs unknown after reset | at most 0 | 0 |  | tt | RTL and gate-level netlist | met |
| Routed logic, worst setup slack at slow and fast with 5% derate | at least 0 | 16.62 | ns | tt | routed logic | met |
| Routed logic, worst hold slack at slow and fast with 5% derate | at least 0 | 0.072 | ns | tt | routed logic | met |
| Routed logic, routing, antenna and electrical violations | at most 0 | 0 |  | tt | routed logic | met |
| Settled Vod after wake-up with 10 uA of photocurrent at 20k, within the channel's transimpedance band | at least 150, at most 250 | 161.38 | mV | ss_cold_rc_low | extracted core | met |
| Vod back within 1 mV after 2 us of 10 uA into the 800k range | at most 5 | 2.792 | us | ss_cold | extracted core | met |
| Settled step response over the nominal feedback resistance, every range | at least 0.75, at most 1.25 | 0.80881 |  | ss_cold_rc_low rsel=5 | extracted core | met |
| Beta-multiplier current after a supply ramp to 1.56 V, the lowest supply less 60 mV of drop | at least 10 | 13.826 | uA | ss_cold vdd=1.56 | extracted core | met |
| Power-down current at typical process and 85 C with avdd 1.98 V and dvdd 1.62 V | at most 5 | 0.025453 | uA | tt dvdd=1.62 temp=85 vdd=1.98 | extracted core | met |
| Closed-loop peaking of the transimpedance, every range; 0.82 dB is a second-order loop with 55 deg of phase margin | at most 0.82 | 0.1724 | dB | ss_cold rsel=4 | extracted core | met |
| Conductors of the drawn core above the kit's DC current limits at ss, 85 C with R and C low, both supplies | at most 0 | 0 |  | ss_cold_rc_low temp=85 vdd=1.62 | extracted core | met |
| Drawn shapes of the core's current-carrying nets that no conductor record covers | at most 0 | 0 |  | ss_cold_rc_low temp=85 vdd=1.62 | extracted core | met |
| Self-trim code against the ideal code of the channel, typical | at most 1 | 0 |  | tt sample 1 | extracted core | met |
| Self-trim code against the ideal code of the channel, every corner | at most 1 | 0 |  | tt | extracted core | met |
| Differential output offset of the channel after self-trim, typical | at most 2.7 | 0.47713 | mV | tt sample 3 | extracted core | met |
| Differential output offset of the channel after self-trim, every corner | at most 2.7 | 0.4429 | mV | ss_hot | extracted core | met |
| Offset of the channel after self-trim over the step at the found code, every corner | at most 0.6 | 0.39458 |  | ss_hot | extracted core | met |
| Bandwidth at 20 kOhm of the real-number model | at least 35 | 42.268 | MHz | ss_hot | model against extracted core | met |
| Shift of the half-LSB cell over the mean step of one trim code, every corner | at least 0.4, at most 0.6 | 0.50694 |  | tt | extracted core | met |
| Largest change between the parameters fitted at tt and model/caetia_tt.params | at most 1 | 0 | % | tt | model against extracted core | met |

The comparator's offset sigma from 30 samples was also run once at ff_cold (0.711 mV) and at
ss_cold_rc_low (0.701 mV) on its schematic, before its kickback filter was added. In the CI
run the search of the channel bench is clocked at 4 MHz, twice the rated clock, to shorten the
run. The corner crossings are in doc/crossings.rst, where every figure met its row on the
core of that record. Note that the analog supply current, held to 6.5 mA at typical only,
is highest at ss, 85 C with R and C low, where the core alone draws 7.28 mA at 1.62 V and
7.90 mA at 1.98 V (the wire bench of the same CI run), because the bias current rises as the
resistors fall.

## Layout

caetia_core (the amplifier, the trim DAC, both ladders and the dummy MIM) is drawn by one Magic
script, `layout/caetia_core.tcl`, which places the kit's device cells and wires them with
straight runs: second-metal straps on the devices, third-metal drops and fourth-metal tracks
over each row. The core is two mirror images about one vertical axis. The p side (inp, o1p,
drvp, outp, xladder_p) is drawn on the left and the same drawing, mirrored, with the n side's
nets on the right, so that every net meets the same neighbours as its twin.

From the bottom up:

- The inputs enter at the bottom edge beside the axis, with avss between them, and the input
  pair sits on the axis as a cross-coupled quad (each input's halves on opposite corners) with
  dummy devices and its own ring. Below it the dummy detector MIM is on inn and a bare plate of
  the same outline, with the same fourth-metal pad, is on inp.
- Each ladder is beside the pair on its own side: 33 res_high_po pieces from the input outward,
  the taps at the top, and the six segment MIMs over the pieces. A channel above the pieces
  carries the six taps to their gates.
- Five rows hold the transmission gates and their inverters on the outer part, and the tail,
  loads, CMFB, DAC and start-up devices on the inner part.
- In the channel above the rows the outputs and the output-stage drains change sides at the
  axis, because each ladder feeds back from the other side's output and the Miller quad is
  cross-coupled.
- The output stage (sink, source and clamp) sits on the outer edge beside the common-centroid
  Miller quad, which carries the two units of each side on opposite corners.

The shared devices (tail, CMFB tail, DAC sources) are drawn as two halves, one on each side.
The devices that only one side has are small, and they sit in rows of their own on the outer
part between the channel and the output stage, beside the CM sense resistor: the DAC's
half-unit cell and its switch, the DAC reference and its power-down device, the bias mirror's
diode, the power-down inverter and the start-up sense on the p side, the start-up load on the
n side. Their links run in a column between those rows and the sense resistor. Where such a
link leaves the region, the other side gets the same run as a stub on its own net of that
role (for example the p side's run from o1p to the half-unit switch is an o1n stub on the n
side), so that the drawing outside the region is the same on both sides.

Every drop, link and ring tie stands at a place computed from the device columns and the row
origins; the script has no clearance search. A pin's drops share it evenly, each on the
diffusion column nearest its share, and where that column would meet a drop of the device's
other side the device moves its drops by whole columns (the pair, the tail gates, the load and
the source). Each link between two tracks has its column given from the floorplan's origins
(`xrow`, `xinner`, `xdac`, `xquad`, `xsense`) or from its tap column. A ring tie stands midway
between two of the strap's contacts, nearest its evenly spaced place, and a row's table moves
the ties that would meet a drop by whole contact pitches. A device's drops land on its own
row's track of the net, or on the paired row's where its own row has none, and each
fourth-metal track is drawn once, from the first to the last of the places that the script
lists for it (a pin's drops, a link's column, the port edge or the axis). Both sides run the
same procedures with the same figures, so the n side is the mirror image of the p side by
construction.

Every wire and via array is sized for its current at ss, 85 C with R and C low, where the
extracted core draws 7.28 mA from avdd at 1.62 V and 7.90 mA at 1.98 V, and each output-stage
device 2.24 mA. The sizes are the kit's DC limits for Tj = 90 C (met1 and met2 2.8 mA/um, met3
and met4 6.8 mA/um, 0.36 mA an mcon, 0.29 mA a via, 0.48 mA a via2 or via3).

Every guard ring is strapped on first metal with a contact at most 0.9 um apart and tied to
its supply track at the corners and about every 10 um. The pair ring's bottom tracks are tied
both through the shield between the inputs and straight down to the avss strap on each side,
and the middle ties of its short sides join its top track to the bottom one. The build prints
the worst path from a ring point to its supply pin, through the ring's first metal, the tie,
the track and the spine or strap. On commit d26d3cc that is 27.5 Ohm, on the pair ring. Only
the best single path is counted, so the figure is an upper bound.

Beside the GDS the script writes a record of every conductor of a current-carrying net to
`build/layout/caetia_core.wires`. A record gives the net, the layer, what the conductor
carries and its box in the cell's own coordinates, which is the whole drawn run of a wire or
the outline of a cut array. The carrier is the whole net (`net`), the drain or source current
of the devices named, or nothing (`body`, for a ring's strap and ties, a shield or a dummy's
strap), and a share divides it among parallel conductors such as the columns of a device. For
example, the p side's avss spine is

    wire avss m3 net 1 0.300 0.200 3.900 170.320

The wire bench (benches/wires.py) judges the drawing against these records. KLayout's
extraction of the GDS gives every shape its net, and the bench measures the narrowest drawn
width along each wire's box and counts the cuts inside each array's box. The currents come
from operating points of the macro at trim codes 0 and 31, and each net's devices are added at
one code before the larger code is kept. A record whose net differs from the drawing's or from
the extracted netlist's fails the bench, and so does a body record without which the net's
other records would no longer be one net. Two rows hold the result at both supplies:
wire_current counts the conductors above their limit, and wire_uncovered counts the shapes of
nets with DC current (above 1 uA) that lie outside every record of their net, where a cut
array's box grown by 0.2 um also covers the metal that it lands on. The run folder's
wires_report.txt lists every conductor, every uncovered shape and each net's current at each
code.

From the wire bench of the CI run on commit 42c8e52 (ss, 85 C, R and C low):

| Supply | avdd | Worst conductor | Overloaded | Uncovered shapes |
|---|---|---|---|---|
| 1.62 V | 7.28 mA | 84.8 % (the via3 arrays of 18 cuts on the avss spines) | 0 | 0 |
| 1.98 V | 7.90 mA | 92.0 % (the same arrays) | 0 | 0 |

`make core-rc` extracts the core with wire resistance (about 100,000 resistors) and solves its
operating point in the same condition at 1.62 V, then its 20k bandwidth at tt. A supply's drop
runs from its pin to the farthest piece of the net, and a net's spread is the largest
difference between its pieces. Rows of studies/core_rc.toml hold them, with the reason for
each limit. From `make core-rc` on commit 42c8e52:

| Net | Drop from the pin | Spread | Limits |
|---|---|---|---|
| avdd | 18.1 mV | 9.8 mV | drop 30 mV, spread 20 mV |
| avss | 17.7 mV | 15.9 mV | drop 30 mV, spread 20 mV |
| drvp | | 8.8 mV | spread 20 mV |
| drvn | | 8.9 mV | spread 20 mV |
| outp, outn | | below 0.001 mV | |

The 20k bandwidth with wire resistance at tt is 51.2 MHz. Both operating points converge from
the nodesets of the macro bench, and `make core-rc` took 7 CPU-minutes, about one for the
spreads and the rest for the bandwidth.

The drawing primitives (rectangles in a side's frame, wires and cut arrays with their records,
kit cells, strapped rings) are in `layout/draw.tcl`. `make mirror` (scripts/mirror_check.py)
reads the GDS with KLayout, mirrors it about the centre of its bounding box, and prints for
each layer the area that has no mirror image. The mirror is exact in database units, so no
tolerance is applied. Two regions and their mirror images are left out: the p side's own rows
with their link column (x from 0 to 42.5 um, y from 103.2 to 134.5 um, whose mirror holds the
n side's start-up load), and the input detector. The crossings within 6 um of the axis, where
twin nets change sides and no drawing can be its own mirror image, are printed apart. The
check fails on any area left outside the regions and the axis band, and `make test` runs it
beside `make twins`. On commit d26d3cc:

| Layer | Drawn um2 | One side um2 | In the regions um2 | At the axis um2 |
|---|---|---|---|---|
| diff, tap, poly | 5403.4 | 0 | 82.4 | 0 |
| met1 | 2017.2 | 0 | 72.1 | 0.006 |
| met2 | 815.8 | 0 | 14.2 | 4.3 |
| met3 | 9257.8 | 0 | 120.5 | 26.7 |
| met4 | 10375.6 | 0 | 401.5 | 19.6 |
| via1, via2, via3 | 1081.1 | 0 | 45.3 | 8.5 |
| mcon | 451.0 | 0 | 9.0 | 0 |

Every port track has a twin run to the other edge (the same net, the n side's DAC inputs, and
the p side's CMFB input opposite vocm), and the DAC's cross links keep their twin tracks as
far out of the axis band.

`make twins` extracts the core and prints the parasitic capacitance of each net beside its
twin, and fails where a pair differs by more than 5 % of the larger. On commit d26d3cc:

| Net | fF | Twin | fF | Difference |
|---|---|---|---|---|
| inp | 59.2 | inn | 59.1 | 0.2 % |
| outp | 143.2 | outn | 143.2 | 0.05 % |
| drvp | 317.0 | drvn | 317.1 | 0.04 % |
| o1p | 201.0 | o1n | 194.8 | 3.1 % |
| ladder taps t1 to t6 | 69.0 to 23.8 | | 69.0 to 23.8 | 0.01 % at most |
| inp to outn | 0 | inn to outp | 0 | |
| inp to outp | 0 | inn to outn | 0 | |

The drawing of commit d26d3cc was simulated from its extraction with one bench at a time
(`signoff sim signoff/caetia.toml BENCH --corner CORNER`, and core_ac of
`signoff/caetia_core.toml`), about 5 CPU-minutes in all. The segment MIMs of the ladders
were left as they were, since every row stayed within its limit:

| Bench | Corner | Figure | Worst | Limit |
|---|---|---|---|---|
| ac | ss_hot | bw_20k | 40.53 MHz | at least 35 MHz |
| ac | ss_hot | ac_peaking | 0.159 dB (rsel=4) | at most 0.82 dB |
| step | ss_cold | overshoot | 3.30 % (rsel=3) | at most 5 % |
| step | tt | overshoot | 1.42 % (rsel=0) | at most 5 % |
| loop | ss_cold_rc_low | pm_diff | 60.6 deg (rsel=2) | at least 55 deg |
| loop | ss_cold_rc_low | pm_cm | 69.9 deg (rsel=0) | at least 50 deg |
| loop | ss_cold_rc_low | gbw_ratio | 8.96 (rsel=0) | at least 4 |
| core_ac | ss_hot | core_bw_20k | 40.60 MHz | at least 35 MHz |

The o1p line alone carries the half-unit switch's own track, whose o1n stub covers only the part
outside the p side's region, which is why o1p stays 3 % above its twin.

The core measures 162.2 um by 170.5 um (27,662 um2, against the plan's budget of 0.03 mm2),
with zero DRC errors in the kit's KLayout deck and in Magic, and an LVS match
(`signoff run signoff/caetia_core.toml`). Every row of `signoff/caetia.toml` is simulated on
its capacitance extraction, the loop rows included. The bias block, the comparator and the controller stay schematic.

![caetia_core as drawn](doc/layout_core.png)

The picture is made by `make layout-png` (scripts/layout_png.py) from the GDS that
`make layout` builds from layout/caetia_core.tcl, here on commit d26d3cc.

| Port | Edge |
|---|---|
| inp, inn | bottom, beside the axis |
| outp, drvp | left, next to each other |
| outn, drvn | right, next to each other |
| avss | strap along the bottom edge |
| avdd | strap along the top edge |
| ib_fda, ib_dac, vocm, pd, s0 to s5, c0 to c4, half | left (vocm right), each with a twin run to the other edge |

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| inp | in | analog | APD anode, photocurrent flows into the pin |
| inn | in | analog | dummy side, 0.35 pF MIM on chip, left open in use |
| outp, outn | out | analog | differential output at the common mode vocm, next stage 0.5 pF each |
| avdd, avss | supply | analog | 1.62 to 1.98 V |
| dvdd, dvss | supply | digital | 1.62 to 1.98 V, logic and comparator |
| pd | in | dvdd | power-down, active high |
| range[2:0] | in | dvdd | 0 to 5 select 20k, 50k, 100k, 200k, 400k, 800k, and 6 and 7 select 800k |
| trim[4:0] | in | dvdd | trim code applied by the tester in normal mode |
| test_en | in | dvdd | test mode: 20k tap, the DAC takes the search code, the comparator is clocked |
| clk | in | dvdd | search clock, at most 2 MHz |
| rst_n | in | dvdd | asynchronous reset of the search, active low |
| trim_code[4:0] | out | dvdd | search result |
| trim_done | out | dvdd | search finished |

In the SPICE views the buses are flattened (`range0`, `trim_code4`, ...).

## Trim in test

With pd low and test_en high, the tester waits 2 us, releases rst_n and gives eight rising clk
edges. The first two pass the release through a two-flop synchronizer, the third sets bit 4 on
trial, and edges four to eight each keep or clear one trial bit and set the next. During the
search a half-LSB cell raises Vod, so the residual after trim lies within half an LSB. The
tester requires trim_done high, reads trim_code, sets test_en low and applies the code at trim.
pd high or test_en low during a search aborts it, and a new search needs a new rst_n release.

## Building and testing

The project needs these tools on the PATH: `signoff` (the sign-off command), ngspice 45, xschem,
Magic, netgen, KLayout, Yosys with read_slang, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts
under `$FLOW_HOME` (default `/opt/orfs/flow`), GNU make, Python 3 with pytest, NumPy and SciPy,
and the sky130A process kit under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs pytest,
NumPy and SciPy with pip before it runs `make test`. `make otdr` and `make datasheet` also draw
with matplotlib, which CI does not install, so install it once before either:

```
python3 -m pip install pytest numpy scipy matplotlib
```

The OTDR study checks that NumPy and matplotlib import before it simulates, and prints its
report before it draws. `signoff` judges the circuit against the locked
limits in `signoff/caetia.limits.toml`. Its last line is its verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`.

| Command | What it does |
|---|---|
| `make` | netlists the xschem leaves, synthesises caetia_ctrl to sky130_fd_sc_hd cells, and runs the channel at tt: it prints the trim code, the offset after trim and the pulse transimpedance |
| `make test` | unit tests of the bench measures, the Icarus test of the controller, the twin capacitances of the extracted core and the mirror check of the drawing, then `signoff run` whole on every configuration in signoff/ (caetia.toml and the drawn core's caetia_core.toml), and the pending list. CI runs this through `.ci/run` |
| `make layout` | draws caetia_core in Magic into build/layout/caetia_core.gds |
| `make layout-png` | the picture of the drawn core, doc/layout_core.png |
| `make twins` | the extracted core's parasitic capacitance of each net beside its twin, within 5 % |
| `make mirror` | the area of each layer of the drawn core that has no mirror image about the axis, outside the p side's own region and the axis band; fails above zero |
| `make crossings` | each block's shortest bench at the corner crossings (crossings/crossings.toml), then doc/crossings.rst. About 60 CPU-minutes, outside CI |
| `make logic` | the logic bench and the reset test in Icarus, on the RTL and the gate-level controller |
| `make flow` | caetia_ctrl through the kit's stock OpenROAD flow (sky130hd) into build/flow, with its slack and violations |
| `make model-params` | the model bench at tt, then copies its parameters to model/caetia_tt.params |
| `make core-rc` | the core extracted with wire resistance at ss, 85 C, 1.62 V with R and C low: supply drops and spreads held by the rows of studies/core_rc.toml, and the 20k bandwidth at tt. About 7 CPU-minutes, outside CI |
| `make otdr` | the OTDR study through the model, with the first 10 us on transistors, and doc/otdr_trace.png |
| `make datasheet` | the datasheet's tables and curves from a finished `signoff run` of signoff/caetia.toml |
| `signoff sim signoff/caetia.toml BENCH --corner tt` | one bench at one corner, while designing |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells caetia_bias, caetia_fda, caetia_ladder, caetia_trim_dac and caetia_cmp, the sources of the circuit |
| spice/ | caetia_core and the caetia macro, written by hand above the leaves |
| layout/ | the Magic script that draws caetia_core and writes its conductor records |
| crossings/ | the configuration of the corner crossings, kept out of signoff/ so that CI does not run it |
| rtl/ | caetia_ctrl in SystemVerilog |
| model/ | the real-number model caetia_model and its parameters at tt |
| flow/ | the OpenROAD flow script of caetia_ctrl, its configuration, constraints and figure reader |
| studies/ | the configuration of the OTDR study's transistor run, kept out of signoff/ |
| benches/ | ngspice decks, one per bench, post.py for the figures read from waveforms, the model bench (model.py, model_fit.py, model_tb.sv) and the logic bench |
| scripts/ | controller synthesis and its SPICE writer, the layout picture, the twin-capacitance check, the crossings record, the datasheet's tables and curves, and the OTDR study |
| signoff/ | the configurations of the macro and the drawn core, their locked limits and the pending list |
| tests/ | unit tests, the controller's Icarus test, cases and planted faults |
| doc/ | datasheet, design review, design failures and the crossings record |

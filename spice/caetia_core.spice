* caetia_core: amplifier, trim DAC, both feedback ladders and the input dummy
* drvp and drvn are the output-stage drains with their Miller networks; outp and
* outn carry the ladders and the CM sense. The level above joins each pair.

.subckt caetia_core avdd avss inp inn outp outn drvp drvn ib_fda ib_dac vocm pd s0 s1 s2 s3 s4 s5 c0 c1 c2 c3 c4 half

* amplifier, CM sense on the ladder side of the joins
xfda avdd avss inp inn drvp drvn o1p o1n vocm ib_fda pd outp outn caetia_fda

* offset trim into the first-stage outputs
xdac avdd avss o1p o1n ib_dac c0 c1 c2 c3 c4 half pd caetia_trim_dac

* feedback ladders, inp to outn and inn to outp
xladder_p avdd avss inp outn s0 s1 s2 s3 s4 s5 caetia_ladder
xladder_n avdd avss inn outp s0 s1 s2 s3 s4 s5 caetia_ladder

* dummy detector, 0.35 pF with its perimeter
xdummy inn avss sky130_fd_pr__cap_mim_m3_1 W=13.07 L=13.07 MF=1

.ends caetia_core

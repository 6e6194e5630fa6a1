caetia noise: output noise density and transimpedance for the 1 kHz to 50 MHz integral
* One res_high_po_0p35 piece of 20 kOhm alone gave 4kT/R within 1% at 27 C in
* .noise (tests/cases/poly_noise.sp), so the kit's poly resistors are noisy here.
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0
iph 0 apd dc 0 ac 1

.control
set num_threads=1

* A dec sweep ends at its last whole point below the stop, so it runs to
* 100 MHz and post.py integrates to 50 MHz exactly.
noise v(outp,outn) iph dec 40 1k 100meg
setplot noise1
set wr_singlescale
set wr_vecnames
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end

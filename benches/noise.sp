caetia noise: output noise from 1 kHz to 50 MHz over the midband transimpedance
* One res_high_po_0p35 piece of 20 kOhm alone gave 4kT/R within 1% at 27 C in
* .noise (tests/cases/poly_noise.sp), so the kit's poly resistors are noisy here.
.param rsel=0 tcode=16 dvdd=1.8
.include macro.inc
.include trim_pins.inc
.include normal_mode.inc
vpd pd_drive 0 dc 0
iph 0 apd dc 0 ac 1

.control
noise v(outp,outn) iph dec 40 1k 50meg
* midband transimpedance from the same run: output over input-referred density
* at 100 kHz, which is point 40 * log10(100k / 1k) of the sweep above
setplot noise1
let gain = onoise_spectrum/inoise_spectrum
let midband = 40*log10(100k/1k)
let zmid = gain[midband]
let zmid_freq = frequency[midband]
set zmid = "$&zmid"
set zmid_freq = "$&zmid_freq"
echo "zmid_freq_hz = $zmid_freq"
setplot noise2
let in_rms_na = onoise_total/$zmid*1e9
let zmid_kohm = $zmid/1e3
print in_rms_na zmid_kohm
.endc
.end

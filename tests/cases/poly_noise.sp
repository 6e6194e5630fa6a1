res_high_po thermal noise against 4kT/R
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* resistance from a copy driven at 10 mV
vmeas b 0 dc 10m
xr_copy b 0 0 sky130_fd_pr__res_high_po_0p35 L=20

* noise of the piece alone
xr a 0 0 sky130_fd_pr__res_high_po_0p35 L=20
vin in 0 dc 0 ac 1
rsource in a 1e12

.control
set num_threads=1
op
let r = 10m/abs(i(vmeas))
noise v(a) vin lin 10 1k 10k
setplot noise1
let density = mean(onoise_spectrum)
let expected = sqrt(4*1.380649e-23*300.15*op1.r)
let noise_ratio = density/expected
print op1.r density expected noise_ratio
.endc
.end

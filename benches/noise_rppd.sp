* noise_rppd.sp   thermal noise of one rppd bar against 4kTR

* ------------------------------------------------------------------
* One comparator load bar from a noiseless current
* ------------------------------------------------------------------
i_bias    0 bar      dc 10u ac 1
x_bar     bar 0 0    rppd w=0.5e-6 l=47.6e-6 m=1 b=0

.control
set num_threads=1
op
let rppd_kohm = v(bar) / 10u / 1k
print rppd_kohm
set resistance = $&rppd_kohm

* at 1 MHz, far above any flicker corner of a poly resistor
noise v(bar) i_bias lin 1 1meg 1meg
setplot noise1
let kelvin = 273.15 + 27
let thermal = sqrt(4 * 1.380649e-23 * kelvin * $resistance * 1k)
let rppd_noise_ratio = onoise_spectrum / thermal
print rppd_noise_ratio
.endc
.end

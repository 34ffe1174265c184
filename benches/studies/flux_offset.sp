flux offset study, ideal cubic flux-controlled memristor with a 50 mV 2 kHz drive

.param vpk=0.05 freq=2k alpha=1u beta=2e4
.param wd={2*3.141592653589793*freq}

* memductance W = alpha + 3 beta phi^2, equation (7) of
* "An Ultra Low-Voltage Ultra Low-Power Memristor", section 2
* the flux node holds wd times the flux so that it swings about vpk and not a few
* microvolt-seconds, which would sit near the default vntol
.subckt memristor p n params: x0=0
bint 0 x i={wd}*v(p,n)
cint x 0 1 ic={x0}
bmem p n i=({alpha}+3*{beta}*(v(x)/{wd})^2)*v(p,n)
.ends

vin in 0 sin(0 {vpk} {freq})

* flux started at zero, settled mean vpk/wd
vsense_a in pa 0
xa pa 0 memristor x0=0

* flux started at -vpk/wd, settled mean zero
vsense_b in pb 0
xb pb 0 memristor x0={-vpk}

.control
tran 0.2u 2.5m 0 0.2u uic

let dvdt = deriv(v(in))
let work_a = i(vsense_a)*dvdt
let work_b = i(vsense_b)*dvdt
let abs_a = abs(i(vsense_a))
let abs_b = abs(i(vsense_b))

* the two lobes turn in opposite senses and cancel over a whole period,
* so the lobe is taken over the half period of positive drive
meas tran area_a integ work_a from=1.5m to=1.75m
meas tran area_b integ work_b from=1.5m to=1.75m
meas tran vmax max v(in) from=1.5m to=2m
meas tran ipk_a max abs_a from=1.5m to=2m
meas tran ipk_b max abs_b from=1.5m to=2m

let lobe_a = abs(area_a)/(vmax*ipk_a)
let lobe_b = abs(area_b)/(vmax*ipk_b)
echo "lobe_ratio_start_zero = $&lobe_a"
echo "lobe_ratio_mean_zero = $&lobe_b"
.endc

.end

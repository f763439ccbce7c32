burstamp xfmr, maximum available efficiency of the output transformer model
* A lossless shunt element at a port leaves the maximum available gain of a passive two-port unchanged,
* so the secondary tuning capacitor does not disturb this figure.

vvddpa VDDPA 0 {vdd}
xdut DRAIN_P DRAIN_N RFOUT VDDPA 0 out_xfmr

* differential primary is port 1, the secondary at RFOUT is port 2
iport1 DRAIN_N DRAIN_P dc 0 ac 0
iport2 0 RFOUT dc 0 ac 0

.control
alter iport1 acmag = 1
ac lin 1 2.44g 2.44g
alter iport1 acmag = 0
alter iport2 acmag = 1
ac lin 1 2.44g 2.44g
let z11 = ac1.v(DRAIN_P) - ac1.v(DRAIN_N)
let z21 = ac1.v(RFOUT)
let z12 = v(DRAIN_P) - v(DRAIN_N)
let z22 = v(RFOUT)
let product = z12 * z21
let rollett = (2 * real(z11) * real(z22) - real(product)) / mag(product)
let best = 100 * (rollett - sqrt(rollett * rollett - 1))
let reciprocity = mag(z12 - z21) / mag(z12)
echo "max_efficiency_pct = $&best"
echo "reciprocity_error = $&reciprocity"
.endc
.end

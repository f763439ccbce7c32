burstamp device, on-resistance and drain capacitance of one output stack
vvdd VDD 0 {vdd}

* p side held on, n side held off, switches enabled
xbias VCAS VDD 0 VDD bias_gen
xcore VDDD 0 DRAIN_P DRAIN_N VCAS VDDD VDD 0 VDD pa_core
xsupply VDDD VCAS VDD 0 VDD VDD pa_supply

* 10 mA, near the mean drain current of one side
idrain 0 DRAIN_P dc 10m
vdrain_n DRAIN_N 0 dc {vdd} ac 1

.control
op
let r_on = v(drain_p) / 10m
let vcas = v(vcas)
let supply = v(vdd)
echo "r_on_ohm = $&r_on"
echo "vcas_v = $&vcas"
echo "vdd_v = $&supply"
ac lin 1 2.44g 2.44g
let capacitance = 1e15 * imag(-i(vdrain_n)) / (2 * 3.141592653589793 * 2.44e9)
echo "drain_cap_ff = $&capacitance"
.endc
.end

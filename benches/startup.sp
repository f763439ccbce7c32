bias_gen start-up after a fast and a slow supply ramp

.param ramp=20n

* supply and enable
vramp ramp 0 dc {vdd} pwl(0 0 {ramp} {vdd})
rsupply ramp vdd 0.5
* BIAS_EN follows the supply through a gate-like output resistance
renable ramp bias_en 1k

xdut vcas vdd 0 bias_en bias_gen

* cascode gates and their decoupling
cload vcas 0 14p

* steer the operating point to the conducting state
.nodeset v(xdut.ngate)=1 v(xdut.pgate)=0.5 v(xdut.sense)=0

.control
save vdd xdut.degen

* conducting point at the final supply
op
let reference = v(vdd) - v(xdut.degen)
echo "conducting point: $&reference V across the beta multiplier resistor"
set reference_v = $&reference

* fast ramp
tran 0.2n 2.02u 0 0.5n
let reference = $reference_v
let reference_ok = reference gt 0.02
let ramp_end = 20e-9
let sense = v(vdd) - v(xdut.degen)
let outside = abs(sense - reference) gt (0.05 * reference)
let last_outside = vecmax(outside * (time ge ramp_end) * time)
let first_inside = vecmin(time + 1 * (time le last_outside))
let settle = 0
if last_outside ge ramp_end
  let settle = 1e9 * (first_inside - ramp_end)
end
let final_outside = outside[length(time) - 1]
if reference_ok & (final_outside eq 0)
  echo "fast_ramp_settle_ns = $&settle"
else
  echo "fast ramp: the beta multiplier current did not settle within 5 percent of its conducting point"
end

* slow ramp
alterparam ramp=1m
reset
tran 10n 1.002m 0 20n
let reference = $reference_v
let reference_ok = reference gt 0.02
let ramp_end = 1e-3
let sense = v(vdd) - v(xdut.degen)
let outside = abs(sense - reference) gt (0.05 * reference)
let last_outside = vecmax(outside * (time ge ramp_end) * time)
let first_inside = vecmin(time + 1 * (time le last_outside))
let settle = 0
if last_outside ge ramp_end
  let settle = 1e9 * (first_inside - ramp_end)
end
let final_outside = outside[length(time) - 1]
if reference_ok & (final_outside eq 0)
  echo "slow_ramp_settle_ns = $&settle"
else
  echo "slow ramp: the beta multiplier current did not settle within 5 percent of its conducting point"
end
.endc

.end

* pa_core, extracted by the project
.subckt pa_core IN_P IN_N DRAIN_P DRAIN_N VCAS VDDD VDD VSS SW_EN
.ends pa_core

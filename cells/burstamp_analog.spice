.subckt burstamp_analog VDD VDDPA VSS LO_P LO_N RFOUT BIAS_EN DRV_EN SW_EN lct=0.3401n
xbuffer LO_P LO_N lo_buffered_p lo_buffered_n VDD VSS DRV_EN lo_buffer
xdriver lo_buffered_p lo_buffered_n drive_p drive_n VDDD VSS gate_driver
xcore drive_p drive_n DRAIN_P DRAIN_N VCAS VDDD VDD VSS SW_EN pa_core
xsupply VDDD VCAS VDD VSS DRV_EN SW_EN pa_supply
xbias VCAS VDD VSS BIAS_EN bias_gen
xxfmr DRAIN_P DRAIN_N RFOUT VDDPA VSS out_xfmr lct={lct}

* estimated wire loads between the blocks
cwire_vddd VDDD VSS 40f
cwire_bias_en BIAS_EN VSS 15f
cwire_drv_en DRV_EN VSS 25f
cwire_sw_en SW_EN VSS 15f
cwire_lo_p lo_buffered_p VSS 8f
cwire_lo_n lo_buffered_n VSS 8f
.ends burstamp_analog

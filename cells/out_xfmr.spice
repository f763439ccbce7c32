.subckt out_xfmr DRAIN_P DRAIN_N RFOUT VDDPA VSS lct=0.3401n
* every coil Q = 10 at its own frequency
.param w0 = {2*3.141592653589793*2.44e9}
.param kab = 0.6
.param lprim = 8.5467n
.param lhalf = {lprim/(2*(1+kab))}
.param lsec = {lprim/4}

* primary halves
lhalf_p DRAIN_P tap_p {lhalf}
rhalf_p tap_p CT {w0*lhalf*(1+kab)/10}
lhalf_n CT tap_n {lhalf}
rhalf_n tap_n DRAIN_N {w0*lhalf*(1+kab)/10}
khalves lhalf_p lhalf_n {kab}

* secondary, 2:1
lsec RFOUT sec_return {lsec}
rsec sec_return VSS {w0*lsec/10}

* k = 0.7 for the whole primary
kp_sec lhalf_p lsec {0.7*sqrt((1+kab)/2)}
kn_sec lhalf_n lsec {0.7*sqrt((1+kab)/2)}

* centre-tap coil sets X2
lct VDDPA ct_coil {lct}
rct ct_coil CT {2*w0*lct/10}

* secondary tuning, 1.06 pF
xcsec RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.80 l=22.80

* VDDPA decoupling, 22 pF, an AC ground at 2f0
xcdec VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12
.ends out_xfmr

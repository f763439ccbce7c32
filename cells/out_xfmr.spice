.subckt out_xfmr DRAIN_P DRAIN_N RFOUT VDDPA VSS lct=0.3401n
* Each series resistor sets Q = 10 at the frequency its coil works at, and also carries the DC drain
* current.
.param w0 = {2*3.141592653589793*2.44e9}
.param kab = 0.6
.param lprim = 8.5467n
.param lhalf = {lprim/(2*(1+kab))}
.param lsec = {lprim/4}

* primary halves, Q = 10 for the whole differential primary
lhalf_p DRAIN_P tap_p {lhalf}
rhalf_p tap_p CT {w0*lhalf*(1+kab)/10}
lhalf_n CT tap_n {lhalf}
rhalf_n tap_n DRAIN_N {w0*lhalf*(1+kab)/10}
khalves lhalf_p lhalf_n {kab}

* secondary, 4x lower inductance for 2:1
lsec RFOUT sec_return {lsec}
rsec sec_return VSS {w0*lsec/10}

* each half couples at 0.7 sqrt((1 + kab)/2), so the whole primary couples to the secondary at k = 0.7
kp_sec lhalf_p lsec {0.7*sqrt((1+kab)/2)}
kn_sec lhalf_n lsec {0.7*sqrt((1+kab)/2)}

* centre-tap coil sets X2, Q = 10 at 4.88 GHz
lct VDDPA ct_coil {lct}
rct ct_coil CT {2*w0*lct/10}

* secondary tuning, 1.06 pF
xcsec RFOUT VSS sky130_fd_pr__cap_mim_m3_1 w=22.80 l=22.80

* VDDPA decoupling, 22 pF, so the tap sees an AC ground at 2f0 whatever the package does
xcdec VDDPA VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=12 m=12
.ends out_xfmr

OTA supply current and offset as a unity-gain follower at VCM
.param vcm=1.2 ibias=10u

* supply and bias
Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}

* follower
xdut vcm out out ibias vdd 0 ota

.control
op

* figures
let idd_ua = -i(vdd)*1e6
let offset_mv = (v(out)-v(vcm))*1e3
print idd_ua offset_mv
.endc
.end

Input pad protection: clamp levels at 1 mA into and out of PAD, and the leakage of PROT at VCM
.param vcm=@vcm@ ibias_guard=@ibias_guard@ iclamp=@clamp_current@

* gmin alone would put 1 pA across each junction of PROT
.option gmin=1e-18

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vpark park 0 0

* Two copies of the cell, each with its own follower. Copy a takes the excursions, copy b has
* PAD and PROT held at VCM for the leakage. Both solve in every operating point.
Vbias_a bias_supply_a 0 {vdd}
Ibias_a bias_supply_a ibias_a {ibias_guard}
xfollower_a vcm guard_a guard_a ibias_a vdd 0 ota
xcap_a guard_a 0 cap_cmim w=@guard_cap_side@ l=@guard_cap_side@
Ipad 0 pad_a {iclamp}
xdut_a pad_a prot_a guard_a park vcm 0 pad_protection
* A first guess near the clamped levels: from all nodes at 0 V the matrix starts singular at PAD.
.nodeset v(pad_a)=4.4 v(prot_a)=3.3 v(guard_a)=2.2

Vbias_b bias_supply_b 0 {vdd}
Ibias_b bias_supply_b ibias_b {ibias_guard}
xfollower_b vcm guard_b guard_b ibias_b vdd 0 ota
xcap_b guard_b 0 cap_cmim w=@guard_cap_side@ l=@guard_cap_side@
Vpad_b pad_b vcm 0
Vprot_b prot_b vcm 0
xdut_b pad_b prot_b guard_b park vcm 0 pad_protection

.control
* Every device's terminals are ports of the cell, so each voltage across a device is a
* difference of port levels. The rppd's body lies on field oxide, so only its two ends count.
define across(a, b) abs(a - b)

* 1 mA into PAD
op
let high = vector(9)
let high[0] = across(v(pad_a), v(prot_a))
let high[1] = across(v(prot_a), v(guard_a))
let high[2] = across(v(prot_a), 0)
let high[3] = across(v(prot_a), v(park))
let high[4] = across(v(park), v(guard_a))
let high[5] = across(v(guard_a), 0)
let high[6] = across(v(park), 0)
let high[7] = across(v(guard_a), v(vcm))
let high[8] = across(v(vcm), 0)
let max_high = vecmax(high)
let leak_high = -i(vprot_b)
echo PAD at +1 mA: PAD $&v(pad_a) V, PROT $&v(prot_a) V, GUARD $&v(guard_a) V, largest across a device $&max_high V
set prot_high = $&v(prot_a)
set guard_high = $&v(guard_a)
set worst_high = $&max_high
set leak_first = $&leak_high

* 1 mA out of PAD
alter ipad dc = -@clamp_current@
op
let low = vector(9)
let low[0] = across(v(pad_a), v(prot_a))
let low[1] = across(v(prot_a), v(guard_a))
let low[2] = across(v(prot_a), 0)
let low[3] = across(v(prot_a), v(park))
let low[4] = across(v(park), v(guard_a))
let low[5] = across(v(guard_a), 0)
let low[6] = across(v(park), 0)
let low[7] = across(v(guard_a), v(vcm))
let low[8] = across(v(vcm), 0)
let max_low = vecmax(low)
echo PAD at -1 mA: PAD $&v(pad_a) V, PROT $&v(prot_a) V, GUARD $&v(guard_a) V, largest across a device $&max_low V

* copy b in both points, which should agree
let leak_b = -i(vprot_b)
echo current into PROT at VCM: $leak_first A, then $&leak_b A

* figures
let prot_high_v = $prot_high
let guard_high_v = $guard_high
let prot_low_v = v(prot_a)
let both = vector(2)
let both[0] = $worst_high
let both[1] = max_low
let max_device_v = vecmax(both)
let guard_error_mv = (v(guard_b) - v(vcm))*1e3
let prot_leak_fa = leak_b*1e15
print prot_high_v guard_high_v prot_low_v max_device_v guard_error_mv prot_leak_fa
.endc
.end

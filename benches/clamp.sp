Input pad protection: clamp levels at 1 mA into and out of PAD, and the leakage of PROT at VCM
.param vcm=@vcm@ ibias_guard=@ibias_guard@ iclamp=@clamp_current@

* gmin alone would put 1 pA across each junction of PROT
.option gmin=1e-18

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Vpark park 0 0

* Three copies of the cell, each with its own follower, all solved in every operating point.
* Copy a takes the excursions in use, with PARK low. Copy c takes them parked, with PARK high,
* as while the pad's mux switch is open. Copy b has PAD and PROT held at VCM for the leakage.
Vbias_a bias_supply_a 0 {vdd}
Ibias_a bias_supply_a ibias_a {ibias_guard}
xfollower_a vcm guard_a guard_a ibias_a vdd 0 ota
xcap_a guard_a 0 cap_cmim w=@guard_cap_side@ l=@guard_cap_side@
Ipad 0 pad_a {iclamp}
xdut_a pad_a prot_a guard_a park vcm 0 pad_protection

Vbias_c bias_supply_c 0 {vdd}
Ibias_c bias_supply_c ibias_c {ibias_guard}
xfollower_c vcm guard_c guard_c ibias_c vdd 0 ota
xcap_c guard_c 0 cap_cmim w=@guard_cap_side@ l=@guard_cap_side@
Ipad_parked 0 pad_c {iclamp}
xdut_c pad_c prot_c guard_c vdd vcm 0 pad_protection

* A first guess near the clamped levels: from all nodes at 0 V the matrix starts singular at PAD.
.nodeset v(pad_a)=4.4 v(prot_a)=3.3 v(guard_a)=2.2 v(pad_c)=4.4 v(prot_c)=3.3 v(guard_c)=2.2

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

set worst_use = 0
set worst_parked = 0
foreach sense 1 -1
  if $sense > 0
    op
  else
    alter ipad dc = -@clamp_current@
    alter ipad_parked dc = -@clamp_current@
    op
  end

  * in use: RPAD, DPOS, MNEG, MPARK and MGUARD, PARK low
  let use = vector(9)
  let use[0] = across(v(pad_a), v(prot_a))
  let use[1] = across(v(prot_a), v(guard_a))
  let use[2] = across(v(prot_a), 0)
  let use[3] = across(v(prot_a), v(park))
  let use[4] = across(v(park), v(guard_a))
  let use[5] = across(v(guard_a), 0)
  let use[6] = across(v(park), 0)
  let use[7] = across(v(guard_a), v(vcm))
  let use[8] = across(v(vcm), 0)
  let most_use = vecmax(use)

  * parked: the same devices with PARK at VDD
  let parked = vector(9)
  let parked[0] = across(v(pad_c), v(prot_c))
  let parked[1] = across(v(prot_c), v(guard_c))
  let parked[2] = across(v(prot_c), 0)
  let parked[3] = across(v(prot_c), v(vdd))
  let parked[4] = across(v(vdd), v(guard_c))
  let parked[5] = across(v(guard_c), 0)
  let parked[6] = across(v(vdd), 0)
  let parked[7] = across(v(guard_c), v(vcm))
  let parked[8] = across(v(vcm), 0)
  let most_parked = vecmax(parked)

  echo PAD at $sense mA in use: PAD $&v(pad_a) V, PROT $&v(prot_a) V, GUARD $&v(guard_a) V, largest across a device $&most_use V
  echo PAD at $sense mA parked: PAD $&v(pad_c) V, PROT $&v(prot_c) V, GUARD $&v(guard_c) V, largest across a device $&most_parked V
  if most_use > $worst_use
    set worst_use = $&most_use
  end
  if most_parked > $worst_parked
    set worst_parked = $&most_parked
  end
  if $sense > 0
    set prot_high = $&v(prot_a)
    set guard_high = $&v(guard_a)
    set leak_first = $&i(vprot_b)
  end
end

* copy b in both points, which should agree
echo current out of PROT's source at VCM: $leak_first A, then $&i(vprot_b) A

* figures
let prot_high_v = $prot_high
let guard_high_v = $guard_high
let prot_low_v = v(prot_a)
let max_device_v = $worst_use
let max_device_parked_v = $worst_parked
let guard_error_mv = (v(guard_b) - v(vcm))*1e3
let prot_leak_fa = -i(vprot_b)*1e15
print prot_high_v guard_high_v prot_low_v max_device_v max_device_parked_v guard_error_mv prot_leak_fa
.endc
.end

Summing-node leakage and Vds clamp, every T-switch off with its tie closed, OUT over the output swing
.param vcm=@vcm@ vrefl=@vrefl@ vrefh=@vrefh@ ibias=@ibias@

* gmin alone would put 1 pA across each junction
.option gmin=1e-18
* Keep reltol and abstol at their defaults. With abstol at 1e-18 or 1e-20, operating points
* at 27 C fell back to gmin and source stepping, and some steps ended with 20 uA into IN and
* 0.1 mV across the clamped devices, a solution that had not settled. The current into IN is
* the sum of the junction currents at the solved node voltages, so it needs no abstol below
* the femtoamperes that it reads.

* The summing node is the ground of this deck: VCM is 0 V and VSS is -VCM. Each cmim unit has
* 55 mOhm in series with its plate. With IN 1.2 V above ground, the rounding of the node
* voltages across those resistors read 1.4 pA in i(vin) at 27 C and at 85 C alike (beam-loss
* channel, extracted, tt). With IN at 0 V the same deck reads the junctions' 1 fA.
Vss 0 vss {vcm}
Vdd vdd vss {vdd}
Vbias bias_supply vss {vdd}
Ibias bias_supply ibias {ibias}
Vcm vcm 0 0
Vrefl vrefl vss {vrefl}
Vrefh vrefh vss {vrefh}

* Every T-switch is off with its tie closed: RST, INJ_DUMP and INJ_CAL are low, so each
* switch's series pair is open and its inverter drives the tie on. The injector is idle:
* INJ_TIE high ties the Cref top plate to VCM and INJ_HIGH low holds the bottom plate at VREFL.
Vrst rst vss 0
Vdump inj_dump vss 0
Vcal inj_cal vss 0
Vtie inj_tie vss {vdd}
Vhigh inj_high vss 0

* The calibration output sits at VCM, as the other channel's summing node would.
Vcalout cal_out vcm 0

* IN is forced to VCM by a source that measures the current into IN.
Vin in vcm 0

* OUT is forced over the folded-cascode swing, 0.5 V to 2.8 V above VSS.
Vout out vss 0.5

xdut vdd vss ibias in out cal_out vcm vrefl vrefh rst inj_tie inj_dump inj_cal inj_high integrator

.control
* Eleven fixed steps of OUT, each its own operating point. The devices with a drain or
* source on IN are the inner series devices of the reset and dump T-switches; the other
* terminal of each is its switch's labelled middle node. The OTA has only a gate on IN,
* and Cf is a capacitor.
set worst_leak = 0
set worst_vds = 0
foreach out 0.5 0.73 0.96 1.19 1.42 1.65 1.88 2.11 2.34 2.57 2.8
  alter vout $out
  op
  let leak_now = abs(i(vin))
  let vds_reset = abs(v(in) - v(xdut.xreset.mid))
  let vds_dump = abs(v(in) - v(xdut.xdump.mid))
  echo OUT $out V: current into IN $&leak_now A, Vds reset $&vds_reset V, Vds dump $&vds_dump V
  if leak_now > $worst_leak
    set worst_leak = $&leak_now
  end
  if vds_reset > $worst_vds
    set worst_vds = $&vds_reset
  end
  if vds_dump > $worst_vds
    set worst_vds = $&vds_dump
  end
  destroy all
end

* figures
let sum_leak_fa = $worst_leak*1e15
let clamp_vds_mv = $worst_vds*1e3
print sum_leak_fa clamp_vds_mv
.endc
.end

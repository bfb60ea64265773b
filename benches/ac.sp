OTA open-loop gain, unity-gain DC bias at VCM

.param vcm=1.2 ibias=10u cload=2p

Vdd vdd 0 {vdd}
Vcm vcm 0 {vcm}
Ibias vdd ibias {ibias}
xdut vcm inn out ibias vdd 0 ota
Lfb out inn 1
Cfb inn 0 1
Vac vcm_ac 0 0 ac 1
Cload out 0 {cload}

.control
ac dec 20 1 1g
meas ac gain_db find vdb(out) at=1
echo done
.endc
.end

* A stand-in for the integrator with set currents and middle nodes, an input of tests/test_leak.py.
* The current into IN and the middle nodes' distance from IN both shrink as OUT rises, so
* their worst is at the first step, 0.5 V above VSS. The reset switch's middle node sits twice
* as far from IN as the dump switch's.

.subckt middle A B VCM EN VDD VSS gain=0.1
* the middle node above B by a fraction of OUT's distance below 3.3 V
Bmid MID B V = {gain}*(3.3 - v(A, VSS))
.ends middle

.subckt integrator VDD VSS IBIAS IN OUT CAL_OUT VCM VREFL VREFH RST INJ_TIE INJ_DUMP INJ_CAL INJ_HIGH
* 1 fA for each volt of OUT below 3.3 V
Bleak IN VSS I = 1e-15*(3.3 - v(OUT, VSS))
Xreset OUT IN VCM RST VDD VSS middle gain=0.2
Xdump OUT IN VCM INJ_DUMP VDD VSS middle gain=0.1
.ends integrator

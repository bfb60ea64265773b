* A stand-in for the integrator with set currents and middle nodes, an input of tests/test_leak.py.
* The current into IN grows with OUT (its worst is at the last step, 2.8 V above VSS), and the
* dump switch's middle node sits twice as far from IN as the reset switch's.

.subckt middle A B VCM EN VDD VSS gain=0.1
* the middle node a fixed fraction of the way from B to A
Emid MID B A B {gain}
.ends middle

.subckt integrator VDD VSS IBIAS IN OUT CAL_OUT VCM VREFL VREFH RST INJ_TIE INJ_DUMP INJ_CAL INJ_HIGH
* 1 fA for each volt of OUT above VSS
Bleak IN VSS I = 1e-15*v(OUT, VSS)
Xreset OUT IN VCM RST VDD VSS middle gain=0.1
Xdump OUT IN VCM INJ_DUMP VDD VSS middle gain=0.2
.ends integrator

* A stand-in for the integrator whose T-switches have no middle node, an input of tests/test_leak.py.
* The bench must fail, not print a clamp of zero.

.subckt integrator VDD VSS IBIAS IN OUT CAL_OUT VCM VREFL VREFH RST INJ_TIE INJ_DUMP INJ_CAL INJ_HIGH
Rleak IN VSS 1e15
.ends integrator

* ------------------------------------------------------------------
* dac6_ideal.spice   ideal stand-in for dac6 in bench tests
* ------------------------------------------------------------------
.subckt dac6 VP VN VDD VSS D5 D4 D3 D2 D1 D0 HIZ_N OUT
rstring VP VN 128k
rlogic  VDD VSS 10meg
bcode   X   VSS v = v(VN) + (v(VP) - v(VN)) * (32 * v(D5) + 16 * v(D4) + 8 * v(D3) + 4 * v(D2) + 2 * v(D1) + v(D0)) / (64 * v(VDD))
rout    X   OUT 10k
.ends

* BOD comparator input thresholds and supply current
* ------------------------------------------------------------------
* cmp.sp   thresholds, hysteresis and supply current of bod_cmp
* ------------------------------------------------------------------
.param vdd=1.5
.param vref=1.2

* ==================================================================
* Supply, reference and input
* ==================================================================
vvdd   vdd    0    {vdd}
vvss   vss    0    0
vvref  inn    0    {vref}
vin    inp    inn  0

xdut   vdd vss inp inn ok  bod_cmp

.control
* Each sweep starts 60 mV beyond the thresholds, where the comparator
* has one stable state, and every later point starts from the one
* before it, so the latch holds its state through the hysteresis.
set wr_singlescale
set wr_vecnames
dc vin -60m 60m 0.1m
wrdata rise.txt v(inp) v(inn) v(ok) v(vdd) i(vvdd)
dc vin 60m -60m -0.1m
wrdata fall.txt v(inp) v(inn) v(ok) v(vdd) i(vvdd)
.endc
.end

* DAC6 dc transfer and supply current
* ------------------------------------------------------------------
* dc.sp   transfer and supply current at each of the 64 codes
* ------------------------------------------------------------------
.param vdd=1.8

* ==================================================================
* Supplies, separate sources for the string and the logic
* ==================================================================
vvp    vp     0  {vdd}
vvdd   vdd    0  {vdd}
vvn    vn     0  0
vvss   vss    0  0
vhiz   hiz_n  0  {vdd}

* ==================================================================
* Code source and bit drivers
* ==================================================================
* Each bit is floor((code + 0.5) / 2^k) mod 2, taken at whole codes.
vcode  code   0  0
bd0    d0     0  v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bd1    d1     0  v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bd2    d2     0  v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bd3    d3     0  v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bd4    d4     0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5    d5     0  v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

* ==================================================================
* Block, OUT unloaded
* ==================================================================
xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out  dac6

.control
* Every code is solved from gmin stepping. A dc sweep, and an op that
* starts with plain Newton, settle on false solutions at some codes,
* with string nodes tens of volts out where the xhigh_po body
* expression has a pole. A solution with OUT off the rails or more
* than 1 mA from a supply cannot be the block's, so that code is
* solved again by source stepping.
option noopiter
set wr_singlescale
set wr_vecnames
let index = 0
while index lt 64
  alter vcode dc = $&index
  op
  let false = -i(vvp) lt 0 or -i(vvp) gt 1m or abs(i(vvdd)) gt 1m or v(out) lt v(vn) - 50m or v(out) gt v(vp) + 50m
  if false
    echo "dc.sp: code $&index solved again by source stepping"
    option gminsteps=0
    op
    option gminsteps=10
  end
  wrdata dc.txt v(code) v(out) v(vp) v(vn) i(vvp) i(vvdd)
  set appendwrite
  unset wr_vecnames
  let index = index + 1
end
.endc
.end

* DAC6 output current with the output switch off
* ------------------------------------------------------------------
* leak.sp   current into OUT with HIZ_N low, OUT held at VN and at VP,
*           at codes 0, 32 and 63
* ------------------------------------------------------------------
* The leakage row runs this deck at 85 C at each corner. It prints
* leak_na, the largest magnitude of the six currents into OUT.
.param vdd=1.8
* VP equals VDD unless a row sets the parameter vp, as the _vp18 rows
* of the specification table do (1.8 V while VDD takes the corner's).
.param vp={vdd}
.param rail=0

* ==================================================================
* Supplies, the output held by the bench
* ==================================================================
vvp    vp     0  {vp}
vvdd   vdd    0  {vdd}
vvn    vn     0  0
vvss   vss    0  0
vhiz   hiz_n  0  0
vout   out    0  {rail * vp}

* ==================================================================
* Code source and bit drivers, as in the dc bench
* ==================================================================
vcode  code   0  0
bd0    d0     0  v = {vdd} * (floor((v(code) + 0.5) / 1)  - 2 * floor((v(code) + 0.5) / 2))
bd1    d1     0  v = {vdd} * (floor((v(code) + 0.5) / 2)  - 2 * floor((v(code) + 0.5) / 4))
bd2    d2     0  v = {vdd} * (floor((v(code) + 0.5) / 4)  - 2 * floor((v(code) + 0.5) / 8))
bd3    d3     0  v = {vdd} * (floor((v(code) + 0.5) / 8)  - 2 * floor((v(code) + 0.5) / 16))
bd4    d4     0  v = {vdd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
bd5    d5     0  v = {vdd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))

xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out  dac6

.control
* Each point is solved from gmin stepping and, where the string lands
* on a false solution (more than 1 mA from a supply), again by source
* stepping, after which gminsteps=1 puts back dynamic gmin stepping.
* The largest current is kept in a variable, which outlives the plot
* of each operating point.
set worst = 0
foreach rail 0 1
  alterparam rail = $rail
  reset
  foreach code 0 32 63
    option noopiter
    alter vcode dc = $code
    op
    let false = -i(vvp) lt 0 or -i(vvp) gt 1m or abs(i(vvdd)) gt 1m
    if false
      echo "leak.sp: code $code solved again by source stepping"
      option gminsteps=0
      op
      option gminsteps=1
    end
    let false = -i(vvp) lt 0 or -i(vvp) gt 1m or abs(i(vvdd)) gt 1m
    if false
      echo "leak.sp: code $code has no solution of the block's own"
      quit 1
    end
    * i(vout) is the current from OUT into the source's positive
    * terminal, so the current into OUT is its negative.
    let into = -i(vout)
    let size = abs(into)
    let held = v(out)
    echo "leak.sp: code $code, OUT held at $&held V, current into OUT $&into A"
    let larger = size gt $worst
    if larger
      set worst = "$&size"
    end
  end
end
let leak_na = $worst * 1e9
print leak_na
.endc
.end

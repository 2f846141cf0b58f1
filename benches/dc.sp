* DAC6 dc transfer and supply current
* ------------------------------------------------------------------
* dc.sp   transfer and supply current at each of the 64 codes
* ------------------------------------------------------------------
.param vdd=1.8
* VP equals VDD unless a row sets the parameter vp, as the _vp18 rows
* of the specification table do (1.8 V while VDD takes the corner's).
.param vp={vdd}

* ==================================================================
* Supplies, separate sources for the string and the logic
* ==================================================================
vvp    vp     0  {vp}
vvdd   vdd    0  {vdd}
vvn    vn     0  0
vvss   vss    0  0
vhiz   hiz_n  0  {vdd}

* ==================================================================
* Code source and bit drivers
* ==================================================================
* Between whole codes n and n + 1 each bit moves linearly from its
* value at n to its value at n + 1, so that a ramp of the code passes
* from one code to the next through physical states. At a whole code
* every bit is exactly 0 or {vdd}. The code is vcode, which op sets,
* plus vramp, which is 0 except in the tran of a retry.
vcode  code   ramp  0
vramp  ramp   0     dc 0 pwl(0 0 1 0)
.func bit(n, k) {floor(n / 2**k) - 2 * floor(n / 2**(k + 1))}
.func level(c, k) {(1 - (c - floor(c))) * bit(floor(c), k) + (c - floor(c)) * bit(floor(c) + 1, k)}
bd0    d0     0  v = {vdd} * level(v(code), 0)
bd1    d1     0  v = {vdd} * level(v(code), 1)
bd2    d2     0  v = {vdd} * level(v(code), 2)
bd3    d3     0  v = {vdd} * level(v(code), 3)
bd4    d4     0  v = {vdd} * level(v(code), 4)
bd5    d5     0  v = {vdd} * level(v(code), 5)

* ==================================================================
* Block, OUT unloaded
* ==================================================================
xdut   vp vn vdd vss d5 d4 d3 d2 d1 d0 hiz_n out  dac6

.control
* The xhigh_po body expression has a pole some volts across a unit,
* and op can settle beyond it, with the taps volts outside the rails
* and tens of mA through VP. Such a code is solved again by a tran
* that ramps the code from the last code that op solved and holds it,
* because a dc sweep solves its first point by plain Newton, which can
* land on the same branch or overflow the body expression. Gear
* integration damps the stiff nodes during the hold, and trtol=1 keeps
* the steps short while the bits cross, where a step of 11 ns landed
* on the false branch at ss_cold_lowres. Source stepping
* is the last retry, and a code still false is written as it stands
* for the post script to refuse.
* The first retry divides gmin by 3 at a step, the first try of the
* earlier bench. At the cold corners that bench's default of 10 left a
* false code in four samples of ten and now and then overflowed the
* body expression inside op, which voids the run.
* A code still false is solved again by op with gmin divided by 2 at a
* step before the ramp, because on the extraction with wire resistance one code landed
* on a false branch at 3 and solved at 2, 5 and 10 in one op each
* (12 s), where the ramp took 14 min.
* The first try divides gmin by 30 at a step, for 37 % fewer Newton
* iterations than 3 and 18 % less time a run. It leaves up to four
* codes of a cold sample false, which op at 3 then solves, and it
* voided none of 200 cold samples. Larger factors save few iterations
* and leave more codes false. With KLU it left up to 28 codes false
* on the capacitance-only extraction. signoff/dac6_rc.toml solves the
* RC extraction with KLU and a 1 pS shunt at every node.
option noopiter gminfactor=30
alias judge let false = -i(vvp) lt 0 or abs(i(vvp)) gt 1m or abs(i(vvdd)) gt 1m or v(out) lt v(vn) - 50m or v(out) gt v(vp) + 50m
set wr_singlescale
set wr_vecnames
* Made before any analysis, so every later plot reads them
let index = 0
let anchor = -1
let from = 0
let move = 0
let ramp = 0
let hold = 0
while index lt 64
  alter vcode dc = $&index
  op
  judge
  if false
    echo "dc.sp: code $&index false after gmin stepping by 30, solved again with gmin divided by 3 at a step"
    option gminfactor=3
    op
    judge
  end
  if false
    echo "dc.sp: code $&index false after gmin stepping, solved again with gmin divided by 2 at a step"
    option gminfactor=2
    op
    option gminfactor=3
    judge
  end
  if false
    let from = anchor
    if anchor lt 0
      let from = index + 1
    end
    let move = index - from
    let ramp = 1u * abs(move)
    let hold = ramp + 20u
    echo "dc.sp: code $&index false after gmin stepping by 2, ramped again from code $&from"
    alter vcode dc = $&from
    alter @vramp[pwl] = [ 0 0 $&ramp $&move $&hold $&move ]
    option method=gear trtol=1
    tran 100n $&hold
    option method=trap trtol=7
    set ramped = $curplot
    let last = length(v(out)) - 1
    let row_vp = v(vp)[last]
    let row_code = v(code)[last]
    let row_out = v(out)[last]
    let row_vn = v(vn)[last]
    let row_ivp = i(vvp)[last]
    let row_ivdd = i(vvdd)[last]
    setplot new
    let vp = {$ramped}.row_vp
    let code = {$ramped}.row_code
    let out = {$ramped}.row_out
    let vn = {$ramped}.row_vn
    let vvp#branch = {$ramped}.row_ivp
    let vvdd#branch = {$ramped}.row_ivdd
    judge
    alter vcode dc = $&index
  else
    let anchor = index
  end
  if false
    echo "dc.sp: code $&index false after the ramp, solved again by source stepping"
    option gminsteps=0
    op
    option gminsteps=1
    judge
    if false
      echo "dc.sp: code $&index false after every method"
    end
  end
  option gminfactor=30
  wrdata dc.txt v(code) v(out) v(vp) v(vn) i(vvp) i(vvdd)
  set appendwrite
  unset wr_vecnames
  let index = index + 1
end
.endc
.end

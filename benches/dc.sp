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
* One dc sweep over the codes solves each code by plain Newton from the
* solution of the code before it, which takes about a third of the time
* of gmin stepping from nothing (the first code is solved from nothing).
* A sweep cannot be seeded again partway, so a code that it leaves
* false is solved on its own from nothing as below, and the codes after
* it keep the sweep's solutions where those are true.
* The xhigh_po body expression has a pole some volts across a unit, and
* a solve can settle beyond it, with the taps volts outside the rails
* and tens of mA through VP. Such a code is solved by op with dynamic
* gmin stepping, which divides gmin by 3 at a step instead of the
* default 10 (at the cold corners the default left false codes and now
* and then overflowed the body expression); then by op with gmin divided
* by 2 at a step, because on the extraction with wire resistance one
* code landed on a false branch at 3 and solved at 2; then by a tran
* that ramps the code from the last true code and holds it, with Gear
* integration to damp the stiff nodes and trtol=1 to keep the steps
* short while the bits cross; and last by source stepping. A code still
* false is written as it stands for the post script to refuse.
option noopiter gminfactor=3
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
let points = 0
* Newton stops once a step is within reltol of the node's voltage, and
* at ngspice's default of 1e-3 the sweep differed from gmin stepping by
* up to 6e-6 LSB, so it runs at 1e-6, with 200 iterations a code in
* place of 50; both are put back to ngspice's defaults after it.
option reltol=1e-6 itl2=200
dc vcode 0 63 1
option reltol=1e-3 itl2=50
set swept = $curplot
* A sweep that ngspice aborts at a code holds only the codes before it,
* and each code after them is solved on its own.
let points = length(v(out))
while index lt 64
  if index lt points
    setplot $swept
    let row_vp = v(vp)[index]
    let row_code = v(code)[index]
    let row_out = v(out)[index]
    let row_vn = v(vn)[index]
    let row_ivp = i(vvp)[index]
    let row_ivdd = i(vvdd)[index]
    setplot new
    let vp = {$swept}.row_vp
    let code = {$swept}.row_code
    let out = {$swept}.row_out
    let vn = {$swept}.row_vn
    let vvp#branch = {$swept}.row_ivp
    let vvdd#branch = {$swept}.row_ivdd
    judge
    if false
      echo "dc.sp: code $&index false in the sweep, solved again from nothing by gmin stepping"
    end
  else
    setplot new
    let false = 1
    echo "dc.sp: code $&index not reached by the sweep, solved from nothing by gmin stepping"
  end
  if false
    alter vcode dc = $&index
    op
    judge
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
      alter @vramp[pwl] = [ 0 0 1 0 ]
      alter vcode dc = $&index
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
    alter vcode dc = 0
  end
  if false
    let from = anchor
  else
    let anchor = index
  end
  wrdata dc.txt v(code) v(out) v(vp) v(vn) i(vvp) i(vvdd)
  set appendwrite
  unset wr_vecnames
  let index = index + 1
end
.endc
.end

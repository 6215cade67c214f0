* swing and DCVSL node levels of XOR2_DCVSL_1 and INV_1 over every input vector
* ------------------------------------------------------------------------------
* swing.sp   output and DCVSL node levels of XOR2_DCVSL_1
* ------------------------------------------------------------------------------

.param period = 2n

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* binary count on a and b, each through an INV_1 driver
Va ra vss pulse(0 {vdd} {period}   20p 20p {period - 20p}   {2 * period})
Vb rb vss pulse(0 {vdd} {2*period} 20p 20p {2*period - 20p} {4 * period})
xda ra a  vdd vss INV_1
xdb rb b  vdd vss INV_1

* cells under test, each output loaded by an INV_1
xxor a b x xn vdd vss XOR2_DCVSL_1
xinv a y vdd vss INV_1
xlx  x  lx  vdd vss INV_1
xlxn xn lxn vdd vss INV_1
xly  y  ly  vdd vss INV_1

.control
tran 5p 8n
linearize

* named copies of the probed nodes
let xor_x = v(x)
let xor_xn = v(xn)
let xor_p = v(xxor.p)
let xor_pn = v(xxor.pn)
let inv_y = v(y)
let xor_bn = v(xxor.bn)

* Every node must reach both rails over the 4 vectors, so a side that is
* never reached reports 100% rather than a clean 0%
let supply = v(vdd)[length(v(vdd)) - 1]
foreach node xor_x xor_xn xor_p xor_pn xor_bn inv_y
  let low = supply
  let high = 0
  let seen_low = 0
  let seen_high = 0
  let probe = $node

  * a 2 ns vector is 400 samples of 5 ps; each level is read 50 ps before its end
  let k = 1
  while k < 5
    let index = k * 400 - 10
    let level = probe[index]
    echo {$node}_v$&k = $&level
    if level < supply / 2
      if seen_low = 0 | level > low
        let low = level
      end
      let seen_low = 1
    else
      if seen_high = 0 | level < high
        let high = level
      end
      let seen_high = 1
    end
    let k = k + 1
  end
  let low_pct = 100 * low / supply
  let high_pct = 100 * (supply - high) / supply
  echo {$node}_low = $&low_pct
  echo {$node}_high = $&high_pct
end
.endc

.end

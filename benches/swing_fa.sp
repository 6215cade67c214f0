* swing and inner-node levels of FA_HYB_1 over every input vector
* ------------------------------------------------------------------------------
* swing_fa.sp   output and inner node levels of FA_HYB_1
* ------------------------------------------------------------------------------

.param period = 2n

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* binary count on a, b and ci, each through an INV_1 driver
Va ra vss pulse(0 {vdd} {period}   20p 20p {period - 20p}   {2 * period})
Vb rb vss pulse(0 {vdd} {2*period} 20p 20p {2*period - 20p} {4 * period})
Vc rc vss pulse(0 {vdd} {4*period} 20p 20p {4*period - 20p} {8 * period})
xda ra a  vdd vss INV_1
xdb rb b  vdd vss INV_1
xdc rc ci vdd vss INV_1

* cells under test, each output loaded by an INV_1
xfa  a b ci s co vdd vss FA_HYB_1
xls  s  ls  vdd vss INV_1
xlco co lco vdd vss INV_1

.control
tran 5p 16n
linearize

* named copies of the probed nodes
let fa_s = v(s)
let fa_co = v(co)
let fa_p = v(xfa.p)
let fa_pn = v(xfa.pn)
let fa_sn = v(xfa.sn)
let fa_cn = v(xfa.cn)
let fa_bn = v(xfa.bn)
let fa_cin = v(xfa.cin)

* Every node must reach both rails over the 8 vectors, so a side that is
* never reached reports 100% rather than a clean 0%
let supply = v(vdd)[length(v(vdd)) - 1]
foreach node fa_s fa_co fa_p fa_pn fa_sn fa_cn fa_bn fa_cin
  let low = supply
  let high = 0
  let seen_low = 0
  let seen_high = 0
  let probe = $node

  * a 2 ns vector is 400 samples of 5 ps; each level is read 50 ps before its end
  let k = 1
  while k < 9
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

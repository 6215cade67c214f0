* sum and carry of the extracted RCA4 over eight vectors
* ------------------------------------------------------------------------------
* rca4_add.sp   sums of the routed four-bit adder at every corner
* ------------------------------------------------------------------------------

* supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* eight vectors of 4 ns on A, B and CI, with 50 ps edges; they ripple a
* carry through all four bits both ways (vectors 2 and 3)
*   vector  1  2  3  4  5  6  7  8
*   A       0 15 15  5 10 15  3  8
*   B       0  0  0 10  6 15  5  8
*   CI      0  1  0  0  1  1  0  0
Va0  a0  vss pwl(0 0 4n 0 4.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 28n {vdd} 28.05n 0)
Va1  a1  vss pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0)
Va2  a2  vss pwl(0 0 4n 0 4.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0)
Va3  a3  vss pwl(0 0 4n 0 4.05n {vdd} 12n {vdd} 12.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
Vb0  b0  vss pwl(0 0 20n 0 20.05n {vdd} 28n {vdd} 28.05n 0)
Vb1  b1  vss pwl(0 0 12n 0 12.05n {vdd} 24n {vdd} 24.05n 0)
Vb2  b2  vss pwl(0 0 16n 0 16.05n {vdd} 28n {vdd} 28.05n 0)
Vb3  b3  vss pwl(0 0 12n 0 12.05n {vdd} 16n {vdd} 16.05n 0 20n 0 20.05n {vdd} 24n {vdd} 24.05n 0 28n 0 28.05n {vdd})
Vci  ci  vss pwl(0 0 4n 0 4.05n {vdd} 8n {vdd} 8.05n 0 16n 0 16.05n {vdd} 24n {vdd} 24.05n 0)

* block under test; each output carries 3 fF, about one INV_1 input
xdut a0 a1 a2 a3 b0 b1 b2 b3 ci s0 s1 s2 s3 co vdd vss rca4
cl0 s0 vss 3f
cl1 s1 vss 3f
cl2 s2 vss 3f
cl3 s3 vss 3f
clc co vss 3f

.control
tran 5p 32n
linearize

* expected output bits of each vector
compose want_s0 values 0 0 1 1 1 1 0 0
compose want_s1 values 0 0 1 1 0 1 0 0
compose want_s2 values 0 0 1 1 0 1 0 0
compose want_s3 values 0 0 1 1 0 1 1 0
compose want_co values 0 1 0 0 1 1 0 1

* each output is read 50 ps before the end of its vector; an error is a
* level more than 10% of VDD from the expected rail
let supply = v(vdd)[length(v(vdd)) - 1]
let errors = 0
let worst = 0
foreach node s0 s1 s2 s3 co
  let probe = v($node)
  let want = want_$node
  let k = 0
  while k < 8
    let index = (k + 1) * 800 - 10
    let level = probe[index]
    let bit = want[k]
    if bit = 1
      let off = 100 * (supply - level) / supply
    else
      let off = 100 * level / supply
    end
    if off > 10
      let errors = errors + 1
    end
    if off > worst
      let worst = off
    end
    let k = k + 1
  end
end
echo rca4_errors = $&errors
echo rca4_level = $&worst
.endc

.end

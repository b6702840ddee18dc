Encoder co-simulation through the XSPICE bridges

.param encoder_cosim=1
.include $ROOT/cells/encoder.spice

* Supplies
vddd vddd 0 {vdd}
vss vss 0 0

* Reset, released at 3 ns
vrst rst_n_src 0 pwl(0 0 3n 0 3.05n {vdd})
rrst rst_n_src rst_n 100

* Register clock, rising at 0.2 ns + k x 5 ns; the first edge falls inside reset
vcko cko_src 0 pulse(0 {vdd} 0.2n 50p 50p 2.45n 5n)
rcko cko_src cko 100

* Thermometer vectors, vector n applied at 4 ns + n x 5 ns, 1.2 ns before the edge that loads it
* n       0       1       2       3       4       5       6       7       8       9       10      11      12
* t7..t1  0000000 1111111 0000001 0111111 0000011 0011111 0000111 0001111 0011011 0010011 0001110 1000000 1011111
* code    0       7       1       6       2       5       3       4       5       2       4       0       6
vt1 t1_src 0 pwl(0 0 9n 0 9.05n {vdd} 54n {vdd} 54.05n 0 64n 0 64.05n {vdd})
vt2 t2_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd} 59n {vdd} 59.05n 0
+ 64n 0 64.05n {vdd})
vt3 t3_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0
+ 29n 0 29.05n {vdd} 44n {vdd} 44.05n 0 54n 0 54.05n {vdd} 59n {vdd} 59.05n 0 64n 0 64.05n {vdd})
vt4 t4_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0
+ 29n 0 29.05n {vdd} 34n {vdd} 34.05n 0 39n 0 39.05n {vdd} 49n {vdd} 49.05n 0 54n 0 54.05n {vdd}
+ 59n {vdd} 59.05n 0 64n 0 64.05n {vdd})
vt5 t5_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0
+ 29n 0 29.05n {vdd} 34n {vdd} 34.05n 0 44n 0 44.05n {vdd} 54n {vdd} 54.05n 0 64n 0 64.05n {vdd})
vt6 t6_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 19n 0 19.05n {vdd} 24n {vdd} 24.05n 0)
vt7 t7_src 0 pwl(0 0 9n 0 9.05n {vdd} 14n {vdd} 14.05n 0 59n 0 59.05n {vdd})
rt1 t1_src t1 100
rt2 t2_src t2 100
rt3 t3_src t3 100
rt4 t4_src t4 100
rt5 t5_src t5 100
rt6 t6_src t6 100
rt7 t7_src t7 100

* Encoder with estimated output pin loads
xenc t1 t2 t3 t4 t5 t6 t7 cko rst_n d0 d1 d2 vddd vss encoder
xcd0 d0 vss cparasitic c=20f
xcd1 d1 vss cparasitic c=20f
xcd2 d2 vss cparasitic c=20f

.control
save v(d0) v(d1) v(d2) v(vddd)
tran 10p 76n
linearize v(d0) v(d1) v(d2) v(vddd)

* Sample each code 0.1 ns before the second edge after the one that loaded it,
* because the encoder registers the thermometer and then the code
compose expected values 0 7 1 6 2 5 3 4 5 2 4 0 6
let vectors = length(expected)
let half = v(vddd)[0] / 2
let mismatches = 0
let n = 0
while n < vectors
  let index = floor((15.1e-9 + n * 5e-9) / 10e-12 + 0.5)
  let code = (v(d2)[$&index] gt half) * 4 + (v(d1)[$&index] gt half) * 2 + (v(d0)[$&index] gt half)
  let want = expected[$&n]
  if code ne want
    let mismatches = mismatches + 1
    echo "vector $&n expected $&want read $&code MISMATCH"
  else
    echo "vector $&n expected $&want read $&code"
  end
  let n = n + 1
end

echo "code_mismatches = $&mismatches"
echo "vectors = $&vectors"
.endc

.end

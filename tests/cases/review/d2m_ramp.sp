* metal5 1000 um ladder, 50 sections: 50% to 50% delay for a step and for 30 ps and 60 ps ramps
.param tr=60p tramp={tr/0.6}
vin n0 0 pwl(0 0 10p 0 {10p+tramp} 1.2)
r1 n0 n1 10.3
c1 n1 0 1.7766e-15
r2 n1 n2 10.3
c2 n2 0 1.7766e-15
r3 n2 n3 10.3
c3 n3 0 1.7766e-15
r4 n3 n4 10.3
c4 n4 0 1.7766e-15
r5 n4 n5 10.3
c5 n5 0 1.7766e-15
r6 n5 n6 10.3
c6 n6 0 1.7766e-15
r7 n6 n7 10.3
c7 n7 0 1.7766e-15
r8 n7 n8 10.3
c8 n8 0 1.7766e-15
r9 n8 n9 10.3
c9 n9 0 1.7766e-15
r10 n9 n10 10.3
c10 n10 0 1.7766e-15
r11 n10 n11 10.3
c11 n11 0 1.7766e-15
r12 n11 n12 10.3
c12 n12 0 1.7766e-15
r13 n12 n13 10.3
c13 n13 0 1.7766e-15
r14 n13 n14 10.3
c14 n14 0 1.7766e-15
r15 n14 n15 10.3
c15 n15 0 1.7766e-15
r16 n15 n16 10.3
c16 n16 0 1.7766e-15
r17 n16 n17 10.3
c17 n17 0 1.7766e-15
r18 n17 n18 10.3
c18 n18 0 1.7766e-15
r19 n18 n19 10.3
c19 n19 0 1.7766e-15
r20 n19 n20 10.3
c20 n20 0 1.7766e-15
r21 n20 n21 10.3
c21 n21 0 1.7766e-15
r22 n21 n22 10.3
c22 n22 0 1.7766e-15
r23 n22 n23 10.3
c23 n23 0 1.7766e-15
r24 n23 n24 10.3
c24 n24 0 1.7766e-15
r25 n24 n25 10.3
c25 n25 0 1.7766e-15
r26 n25 n26 10.3
c26 n26 0 1.7766e-15
r27 n26 n27 10.3
c27 n27 0 1.7766e-15
r28 n27 n28 10.3
c28 n28 0 1.7766e-15
r29 n28 n29 10.3
c29 n29 0 1.7766e-15
r30 n29 n30 10.3
c30 n30 0 1.7766e-15
r31 n30 n31 10.3
c31 n31 0 1.7766e-15
r32 n31 n32 10.3
c32 n32 0 1.7766e-15
r33 n32 n33 10.3
c33 n33 0 1.7766e-15
r34 n33 n34 10.3
c34 n34 0 1.7766e-15
r35 n34 n35 10.3
c35 n35 0 1.7766e-15
r36 n35 n36 10.3
c36 n36 0 1.7766e-15
r37 n36 n37 10.3
c37 n37 0 1.7766e-15
r38 n37 n38 10.3
c38 n38 0 1.7766e-15
r39 n38 n39 10.3
c39 n39 0 1.7766e-15
r40 n39 n40 10.3
c40 n40 0 1.7766e-15
r41 n40 n41 10.3
c41 n41 0 1.7766e-15
r42 n41 n42 10.3
c42 n42 0 1.7766e-15
r43 n42 n43 10.3
c43 n43 0 1.7766e-15
r44 n43 n44 10.3
c44 n44 0 1.7766e-15
r45 n44 n45 10.3
c45 n45 0 1.7766e-15
r46 n45 n46 10.3
c46 n46 0 1.7766e-15
r47 n46 n47 10.3
c47 n47 0 1.7766e-15
r48 n47 n48 10.3
c48 n48 0 1.7766e-15
r49 n48 n49 10.3
c49 n49 0 1.7766e-15
r50 n49 n50 10.3
c50 n50 0 1.7766e-15
.control
set num_threads=1
compose rise values 0.01p 30p 60p 0
let k = 0
while k < 3
  let t = rise[k]
  alterparam tr = $&t
  reset
  tran 0.05p 400p 0 0.2p
  meas tran tin when v(n0)=0.6 cross=1
  meas tran tout when v(n50)=0.6 cross=1
  let d = tout - tin
  echo "HT $&k rise=$&t delay=$&d"
  destroy all
  let k = k + 1
end
.endc
.end

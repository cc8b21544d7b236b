* Busy deck: an RC ladder of 100 sections, for timing the tool's CPU count
v1 n0 0 pulse(0 1 0 10p 10p 1n 2n)
r0 n0 n1 100
c0 n1 0 10f
r1 n1 n2 100
c1 n2 0 10f
r2 n2 n3 100
c2 n3 0 10f
r3 n3 n4 100
c3 n4 0 10f
r4 n4 n5 100
c4 n5 0 10f
r5 n5 n6 100
c5 n6 0 10f
r6 n6 n7 100
c6 n7 0 10f
r7 n7 n8 100
c7 n8 0 10f
r8 n8 n9 100
c8 n9 0 10f
r9 n9 n10 100
c9 n10 0 10f
r10 n10 n11 100
c10 n11 0 10f
r11 n11 n12 100
c11 n12 0 10f
r12 n12 n13 100
c12 n13 0 10f
r13 n13 n14 100
c13 n14 0 10f
r14 n14 n15 100
c14 n15 0 10f
r15 n15 n16 100
c15 n16 0 10f
r16 n16 n17 100
c16 n17 0 10f
r17 n17 n18 100
c17 n18 0 10f
r18 n18 n19 100
c18 n19 0 10f
r19 n19 n20 100
c19 n20 0 10f
r20 n20 n21 100
c20 n21 0 10f
r21 n21 n22 100
c21 n22 0 10f
r22 n22 n23 100
c22 n23 0 10f
r23 n23 n24 100
c23 n24 0 10f
r24 n24 n25 100
c24 n25 0 10f
r25 n25 n26 100
c25 n26 0 10f
r26 n26 n27 100
c26 n27 0 10f
r27 n27 n28 100
c27 n28 0 10f
r28 n28 n29 100
c28 n29 0 10f
r29 n29 n30 100
c29 n30 0 10f
r30 n30 n31 100
c30 n31 0 10f
r31 n31 n32 100
c31 n32 0 10f
r32 n32 n33 100
c32 n33 0 10f
r33 n33 n34 100
c33 n34 0 10f
r34 n34 n35 100
c34 n35 0 10f
r35 n35 n36 100
c35 n36 0 10f
r36 n36 n37 100
c36 n37 0 10f
r37 n37 n38 100
c37 n38 0 10f
r38 n38 n39 100
c38 n39 0 10f
r39 n39 n40 100
c39 n40 0 10f
r40 n40 n41 100
c40 n41 0 10f
r41 n41 n42 100
c41 n42 0 10f
r42 n42 n43 100
c42 n43 0 10f
r43 n43 n44 100
c43 n44 0 10f
r44 n44 n45 100
c44 n45 0 10f
r45 n45 n46 100
c45 n46 0 10f
r46 n46 n47 100
c46 n47 0 10f
r47 n47 n48 100
c47 n48 0 10f
r48 n48 n49 100
c48 n49 0 10f
r49 n49 n50 100
c49 n50 0 10f
r50 n50 n51 100
c50 n51 0 10f
r51 n51 n52 100
c51 n52 0 10f
r52 n52 n53 100
c52 n53 0 10f
r53 n53 n54 100
c53 n54 0 10f
r54 n54 n55 100
c54 n55 0 10f
r55 n55 n56 100
c55 n56 0 10f
r56 n56 n57 100
c56 n57 0 10f
r57 n57 n58 100
c57 n58 0 10f
r58 n58 n59 100
c58 n59 0 10f
r59 n59 n60 100
c59 n60 0 10f
r60 n60 n61 100
c60 n61 0 10f
r61 n61 n62 100
c61 n62 0 10f
r62 n62 n63 100
c62 n63 0 10f
r63 n63 n64 100
c63 n64 0 10f
r64 n64 n65 100
c64 n65 0 10f
r65 n65 n66 100
c65 n66 0 10f
r66 n66 n67 100
c66 n67 0 10f
r67 n67 n68 100
c67 n68 0 10f
r68 n68 n69 100
c68 n69 0 10f
r69 n69 n70 100
c69 n70 0 10f
r70 n70 n71 100
c70 n71 0 10f
r71 n71 n72 100
c71 n72 0 10f
r72 n72 n73 100
c72 n73 0 10f
r73 n73 n74 100
c73 n74 0 10f
r74 n74 n75 100
c74 n75 0 10f
r75 n75 n76 100
c75 n76 0 10f
r76 n76 n77 100
c76 n77 0 10f
r77 n77 n78 100
c77 n78 0 10f
r78 n78 n79 100
c78 n79 0 10f
r79 n79 n80 100
c79 n80 0 10f
r80 n80 n81 100
c80 n81 0 10f
r81 n81 n82 100
c81 n82 0 10f
r82 n82 n83 100
c82 n83 0 10f
r83 n83 n84 100
c83 n84 0 10f
r84 n84 n85 100
c84 n85 0 10f
r85 n85 n86 100
c85 n86 0 10f
r86 n86 n87 100
c86 n87 0 10f
r87 n87 n88 100
c87 n88 0 10f
r88 n88 n89 100
c88 n89 0 10f
r89 n89 n90 100
c89 n90 0 10f
r90 n90 n91 100
c90 n91 0 10f
r91 n91 n92 100
c91 n92 0 10f
r92 n92 n93 100
c92 n93 0 10f
r93 n93 n94 100
c93 n94 0 10f
r94 n94 n95 100
c94 n95 0 10f
r95 n95 n96 100
c95 n96 0 10f
r96 n96 n97 100
c96 n97 0 10f
r97 n97 n98 100
c97 n98 0 10f
r98 n98 n99 100
c98 n99 0 10f
r99 n99 n100 100
c99 n100 0 10f
.control
tran 1p 40n 0 1p
rusage time
.endc
.end

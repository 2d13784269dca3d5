// five branched nets driven by kit cells, written by scripts/branch_nets.py
// wire R and C per um from the kit (epric.kit.wires): setRC.tcl Metal2-5, tech LEF Metal1
*SPEF "IEEE 1481-1998"
*DESIGN "branch_nets"
*DATE "epric"
*VENDOR "epric"
*PROGRAM "epric"
*VERSION "0.1"
*DESIGN_FLOW "PIN_CAP NONE"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*PORTS
in I
one I
zero I
out O

*D_NET t1 169.48
*CONN
*I u1:X O
*I l11:A I
*I l12:A I
*I l13:B I
*I l14:A I
*I l15:A1 I
*I u2:A I
*CAP
1 u1:X 4.16135
2 t1:1 8.3227
3 t1:2 8.3227
4 t1:3 8.3227
5 t1:4 8.49466
6 t1:5 8.3227
7 t1:6 8.3227
8 t1:7 8.3227
9 t1:8 8.59784
10 t1:9 8.3227
11 t1:10 8.3227
12 t1:11 8.3227
13 t1:12 8.66662
14 t1:13 8.3227
15 t1:14 8.3227
16 t1:15 8.3227
17 t1:16 8.52905
18 t1:17 8.3227
19 t1:18 8.3227
20 t1:19 8.3227
21 t1:20 4.67723
22 l11:A 0.17196
23 l12:A 0.275136
24 l13:B 0.34392
25 l14:A 0.206352
26 l15:A1 0.17196
27 u2:A 0.34392
*RES
1 u1:X t1:1 31.5712
2 t1:1 t1:2 31.5712
3 t1:2 t1:3 31.5712
4 t1:3 t1:4 31.5712
5 t1:4 t1:5 31.5712
6 t1:5 t1:6 31.5712
7 t1:6 t1:7 31.5712
8 t1:7 t1:8 31.5712
9 t1:8 t1:9 31.5712
10 t1:9 t1:10 31.5712
11 t1:10 t1:11 31.5712
12 t1:11 t1:12 31.5712
13 t1:12 t1:13 31.5712
14 t1:13 t1:14 31.5712
15 t1:14 t1:15 31.5712
16 t1:15 t1:16 31.5712
17 t1:16 t1:17 31.5712
18 t1:17 t1:18 31.5712
19 t1:18 t1:19 31.5712
20 t1:19 t1:20 31.5712
21 t1:4 l11:A 4.21875
22 t1:8 l12:A 6.75
23 t1:12 l13:B 8.4375
24 t1:16 l14:A 5.0625
25 t1:20 l15:A1 4.21875
26 t1:20 u2:A 8.4375
*END

*D_NET t2 54.1187
*CONN
*I u2:Y O
*I l21:A I
*I u3:A I
*CAP
1 u2:Y 5.91923
2 l21:A 1.69121
3 t2:1 8.45605
4 t2:2 8.45605
5 t2:3 8.45605
6 t2:4 8.45605
7 t2:5 8.45605
8 u3:A 4.22802
*RES
1 u2:Y l21:A 50.7038
2 u2:Y t2:1 126.759
3 t2:1 t2:2 126.759
4 t2:2 t2:3 126.759
5 t2:3 t2:4 126.759
6 t2:4 t2:5 126.759
7 t2:5 u3:A 126.759
*END

*D_NET t3 103.289
*CONN
*I u3:Y O
*I l31:A1 I
*I l32:A I
*I l33:A I
*I u4:A I
*CAP
1 u3:Y 4.5708
2 t3:1 9.1416
3 t3:2 9.25119
4 t3:3 4.28715
5 t3:4 4.28715
6 t3:5 4.28715
7 t3:6 4.28715
8 t3:7 4.28715
9 t3:8 4.28715
10 t3:9 4.28715
11 l31:A1 2.14358
12 t3:10 5.07363
13 t3:11 7.386
14 l32:A 0.68784
15 t3:12 8.3227
16 t3:13 8.3227
17 t3:14 7.88769
18 l33:A 0.34392
19 t3:15 6.76484
20 u4:A 3.38242
*RES
1 u3:Y t3:1 77.1645
2 t3:1 t3:2 77.1645
3 t3:2 t3:3 34.2025
4 t3:3 t3:4 34.2025
5 t3:4 t3:5 34.2025
6 t3:5 t3:6 34.2025
7 t3:6 t3:7 34.2025
8 t3:7 t3:8 34.2025
9 t3:8 t3:9 34.2025
10 t3:9 l31:A1 34.2025
11 t3:2 t3:10 76.0557
12 t3:10 t3:11 76.0557
13 t3:11 l32:A 16.875
14 t3:11 t3:12 31.5712
15 t3:12 t3:13 31.5712
16 t3:13 t3:14 31.5712
17 t3:14 l33:A 8.4375
18 t3:14 t3:15 101.408
19 t3:15 u4:A 101.408
*END

*D_NET t4 118.385
*CONN
*I u4:Y O
*I l41:A I
*I l42:B I
*I u5:A I
*CAP
1 u4:Y 0.845605
2 t4:1 12.6841
3 l41:A 3.38242
4 t4:2 8.45605
5 t4:3 8.45605
6 l42:B 4.22802
7 t4:4 8.45605
8 t4:5 8.45605
9 t4:6 8.45605
10 t4:7 8.45605
11 t4:8 8.45605
12 t4:9 8.45605
13 t4:10 8.45605
14 t4:11 8.45605
15 t4:12 8.45605
16 u5:A 4.22802
*RES
1 u4:Y t4:1 25.3519
2 t4:1 l41:A 101.408
3 t4:1 t4:2 126.759
4 t4:2 t4:3 126.759
5 t4:3 l42:B 126.759
6 t4:1 t4:4 126.76
7 t4:4 t4:5 126.76
8 t4:5 t4:6 126.76
9 t4:6 t4:7 126.76
10 t4:7 t4:8 126.76
11 t4:8 t4:9 126.76
12 t4:9 t4:10 126.76
13 t4:10 t4:11 126.76
14 t4:11 t4:12 126.76
15 t4:12 u5:A 126.76
*END

*D_NET t5 199.974
*CONN
*I u5:Y O
*I l51:A I
*I l52:A I
*I l53:A I
*I l54:A0 I
*I u6:A I
*CAP
1 u5:Y 7.10761
2 t5:1 9.1416
3 t5:2 9.1416
4 t5:3 13.3696
5 t5:4 8.45605
6 t5:5 10.1473
7 t5:6 9.1416
8 t5:7 9.1416
9 t5:8 9.1416
10 t5:9 9.1416
11 t5:10 12.1812
12 l51:A 2.53681
13 t5:11 6.76484
14 t5:12 6.76484
15 l52:A 3.38242
16 l53:A 3.38242
17 t5:13 8.45605
18 t5:14 8.45605
19 t5:15 8.45605
20 t5:16 8.45605
21 t5:17 8.45605
22 t5:18 8.45605
23 t5:19 8.45605
24 l54:A0 4.22802
25 t5:20 5.07363
26 u6:A 2.53681
*RES
1 u5:Y t5:1 77.1645
2 t5:1 t5:2 77.1645
3 t5:2 t5:3 77.1645
4 t5:3 t5:4 126.759
5 t5:4 t5:5 126.759
6 t5:3 t5:6 77.1645
7 t5:6 t5:7 77.1645
8 t5:7 t5:8 77.1645
9 t5:8 t5:9 77.1645
10 t5:9 t5:10 77.1645
11 t5:5 l51:A 76.0557
12 t5:5 t5:11 101.408
13 t5:11 t5:12 101.408
14 t5:12 l52:A 101.408
15 t5:10 l53:A 101.408
16 t5:10 t5:13 126.759
17 t5:13 t5:14 126.759
18 t5:14 t5:15 126.759
19 t5:15 t5:16 126.759
20 t5:16 t5:17 126.759
21 t5:17 t5:18 126.759
22 t5:18 t5:19 126.759
23 t5:19 l54:A0 126.759
24 u5:Y t5:20 76.0557
25 t5:20 u6:A 76.0557
*END

*D_NET t6 3.38242
*CONN
*I u6:Y O
*P out O
*CAP
1 u6:Y 1.69121
2 out 1.69121
*RES
1 u6:Y out 50.7038
*END

*D_NET in 0.845605
*CONN
*P in I
*I u1:A I
*CAP
1 in 0.422802
2 u1:A 0.422802
*RES
1 in u1:A 12.6759
*END

*D_NET one 5.07363
*CONN
*P one I
*I u3:B I
*I l12:B I
*I l15:A2 I
*I l31:B1 I
*I l42:A I
*I l54:A1 I
*CAP
1 one 2.53681
2 u3:B 0.422802
3 l12:B 0.422802
4 l15:A2 0.422802
5 l31:B1 0.422802
6 l42:A 0.422802
7 l54:A1 0.422802
*RES
1 one u3:B 12.6759
2 one l12:B 12.6759
3 one l15:A2 12.6759
4 one l31:B1 12.6759
5 one l42:A 12.6759
6 one l54:A1 12.6759
*END

*D_NET zero 5.07363
*CONN
*P zero I
*I u4:B I
*I l13:A I
*I l15:B1 I
*I l31:A2 I
*I l52:B I
*I l54:S I
*CAP
1 zero 2.53681
2 u4:B 0.422802
3 l13:A 0.422802
4 l15:B1 0.422802
5 l31:A2 0.422802
6 l52:B 0.422802
7 l54:S 0.422802
*RES
1 zero u4:B 12.6759
2 zero l13:A 12.6759
3 zero l15:B1 12.6759
4 zero l31:A2 12.6759
5 zero l52:B 12.6759
6 zero l54:S 12.6759
*END


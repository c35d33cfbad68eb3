*SPEF "IEEE 1481-1998"
*DESIGN "ccs_stage"
*DATE ""
*VENDOR "headtail-paths"
*PROGRAM "tests/cases/sta/ccs_stage_spef.py"
*VERSION "1"
*DESIGN_FLOW "NETLIST_TYPE_VERILOG"
*DIVIDER /
*DELIMITER :
*BUS_DELIMITER [ ]
*T_UNIT 1 NS
*C_UNIT 1 FF
*R_UNIT 1 OHM
*L_UNIT 1 HENRY

*D_NET n1 88.83
*CONN
*I driver:X O
*I receiver:A I
*CAP
1 n1:1 1.7766
2 n1:2 1.7766
3 n1:3 1.7766
4 n1:4 1.7766
5 n1:5 1.7766
6 n1:6 1.7766
7 n1:7 1.7766
8 n1:8 1.7766
9 n1:9 1.7766
10 n1:10 1.7766
11 n1:11 1.7766
12 n1:12 1.7766
13 n1:13 1.7766
14 n1:14 1.7766
15 n1:15 1.7766
16 n1:16 1.7766
17 n1:17 1.7766
18 n1:18 1.7766
19 n1:19 1.7766
20 n1:20 1.7766
21 n1:21 1.7766
22 n1:22 1.7766
23 n1:23 1.7766
24 n1:24 1.7766
25 n1:25 1.7766
26 n1:26 1.7766
27 n1:27 1.7766
28 n1:28 1.7766
29 n1:29 1.7766
30 n1:30 1.7766
31 n1:31 1.7766
32 n1:32 1.7766
33 n1:33 1.7766
34 n1:34 1.7766
35 n1:35 1.7766
36 n1:36 1.7766
37 n1:37 1.7766
38 n1:38 1.7766
39 n1:39 1.7766
40 n1:40 1.7766
41 n1:41 1.7766
42 n1:42 1.7766
43 n1:43 1.7766
44 n1:44 1.7766
45 n1:45 1.7766
46 n1:46 1.7766
47 n1:47 1.7766
48 n1:48 1.7766
49 n1:49 1.7766
50 receiver:A 1.7766
*RES
1 driver:X n1:1 10.3
2 n1:1 n1:2 10.3
3 n1:2 n1:3 10.3
4 n1:3 n1:4 10.3
5 n1:4 n1:5 10.3
6 n1:5 n1:6 10.3
7 n1:6 n1:7 10.3
8 n1:7 n1:8 10.3
9 n1:8 n1:9 10.3
10 n1:9 n1:10 10.3
11 n1:10 n1:11 10.3
12 n1:11 n1:12 10.3
13 n1:12 n1:13 10.3
14 n1:13 n1:14 10.3
15 n1:14 n1:15 10.3
16 n1:15 n1:16 10.3
17 n1:16 n1:17 10.3
18 n1:17 n1:18 10.3
19 n1:18 n1:19 10.3
20 n1:19 n1:20 10.3
21 n1:20 n1:21 10.3
22 n1:21 n1:22 10.3
23 n1:22 n1:23 10.3
24 n1:23 n1:24 10.3
25 n1:24 n1:25 10.3
26 n1:25 n1:26 10.3
27 n1:26 n1:27 10.3
28 n1:27 n1:28 10.3
29 n1:28 n1:29 10.3
30 n1:29 n1:30 10.3
31 n1:30 n1:31 10.3
32 n1:31 n1:32 10.3
33 n1:32 n1:33 10.3
34 n1:33 n1:34 10.3
35 n1:34 n1:35 10.3
36 n1:35 n1:36 10.3
37 n1:36 n1:37 10.3
38 n1:37 n1:38 10.3
39 n1:38 n1:39 10.3
40 n1:39 n1:40 10.3
41 n1:40 n1:41 10.3
42 n1:41 n1:42 10.3
43 n1:42 n1:43 10.3
44 n1:43 n1:44 10.3
45 n1:44 n1:45 10.3
46 n1:45 n1:46 10.3
47 n1:46 n1:47 10.3
48 n1:47 n1:48 10.3
49 n1:48 n1:49 10.3
50 n1:49 receiver:A 10.3
*END

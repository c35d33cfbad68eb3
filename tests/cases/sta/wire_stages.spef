*SPEF "IEEE 1481-1998"
*DESIGN "wire_stages"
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

*D_NET w_buf_8_metal5_250um_30ps 22.2075
*CONN
*I d_buf_8_metal5_250um_30ps:X O
*I r_buf_8_metal5_250um_30ps:A I
*CAP
1 d_buf_8_metal5_250um_30ps:X 1.11038
2 w_buf_8_metal5_250um_30ps:1 2.22075
3 w_buf_8_metal5_250um_30ps:2 2.22075
4 w_buf_8_metal5_250um_30ps:3 2.22075
5 w_buf_8_metal5_250um_30ps:4 2.22075
6 w_buf_8_metal5_250um_30ps:5 2.22075
7 w_buf_8_metal5_250um_30ps:6 2.22075
8 w_buf_8_metal5_250um_30ps:7 2.22075
9 w_buf_8_metal5_250um_30ps:8 2.22075
10 w_buf_8_metal5_250um_30ps:9 2.22075
11 r_buf_8_metal5_250um_30ps:A 1.11038
*RES
1 d_buf_8_metal5_250um_30ps:X w_buf_8_metal5_250um_30ps:1 12.875
2 w_buf_8_metal5_250um_30ps:1 w_buf_8_metal5_250um_30ps:2 12.875
3 w_buf_8_metal5_250um_30ps:2 w_buf_8_metal5_250um_30ps:3 12.875
4 w_buf_8_metal5_250um_30ps:3 w_buf_8_metal5_250um_30ps:4 12.875
5 w_buf_8_metal5_250um_30ps:4 w_buf_8_metal5_250um_30ps:5 12.875
6 w_buf_8_metal5_250um_30ps:5 w_buf_8_metal5_250um_30ps:6 12.875
7 w_buf_8_metal5_250um_30ps:6 w_buf_8_metal5_250um_30ps:7 12.875
8 w_buf_8_metal5_250um_30ps:7 w_buf_8_metal5_250um_30ps:8 12.875
9 w_buf_8_metal5_250um_30ps:8 w_buf_8_metal5_250um_30ps:9 12.875
10 w_buf_8_metal5_250um_30ps:9 r_buf_8_metal5_250um_30ps:A 12.875
*END

*D_NET w_buf_8_metal5_500um_30ps 44.415
*CONN
*I d_buf_8_metal5_500um_30ps:X O
*I r_buf_8_metal5_500um_30ps:A I
*CAP
1 d_buf_8_metal5_500um_30ps:X 2.22075
2 w_buf_8_metal5_500um_30ps:1 4.4415
3 w_buf_8_metal5_500um_30ps:2 4.4415
4 w_buf_8_metal5_500um_30ps:3 4.4415
5 w_buf_8_metal5_500um_30ps:4 4.4415
6 w_buf_8_metal5_500um_30ps:5 4.4415
7 w_buf_8_metal5_500um_30ps:6 4.4415
8 w_buf_8_metal5_500um_30ps:7 4.4415
9 w_buf_8_metal5_500um_30ps:8 4.4415
10 w_buf_8_metal5_500um_30ps:9 4.4415
11 r_buf_8_metal5_500um_30ps:A 2.22075
*RES
1 d_buf_8_metal5_500um_30ps:X w_buf_8_metal5_500um_30ps:1 25.75
2 w_buf_8_metal5_500um_30ps:1 w_buf_8_metal5_500um_30ps:2 25.75
3 w_buf_8_metal5_500um_30ps:2 w_buf_8_metal5_500um_30ps:3 25.75
4 w_buf_8_metal5_500um_30ps:3 w_buf_8_metal5_500um_30ps:4 25.75
5 w_buf_8_metal5_500um_30ps:4 w_buf_8_metal5_500um_30ps:5 25.75
6 w_buf_8_metal5_500um_30ps:5 w_buf_8_metal5_500um_30ps:6 25.75
7 w_buf_8_metal5_500um_30ps:6 w_buf_8_metal5_500um_30ps:7 25.75
8 w_buf_8_metal5_500um_30ps:7 w_buf_8_metal5_500um_30ps:8 25.75
9 w_buf_8_metal5_500um_30ps:8 w_buf_8_metal5_500um_30ps:9 25.75
10 w_buf_8_metal5_500um_30ps:9 r_buf_8_metal5_500um_30ps:A 25.75
*END

*D_NET w_buf_8_metal5_1000um_30ps 88.83
*CONN
*I d_buf_8_metal5_1000um_30ps:X O
*I r_buf_8_metal5_1000um_30ps:A I
*CAP
1 d_buf_8_metal5_1000um_30ps:X 0.8883
2 w_buf_8_metal5_1000um_30ps:1 1.7766
3 w_buf_8_metal5_1000um_30ps:2 1.7766
4 w_buf_8_metal5_1000um_30ps:3 1.7766
5 w_buf_8_metal5_1000um_30ps:4 1.7766
6 w_buf_8_metal5_1000um_30ps:5 1.7766
7 w_buf_8_metal5_1000um_30ps:6 1.7766
8 w_buf_8_metal5_1000um_30ps:7 1.7766
9 w_buf_8_metal5_1000um_30ps:8 1.7766
10 w_buf_8_metal5_1000um_30ps:9 1.7766
11 w_buf_8_metal5_1000um_30ps:10 1.7766
12 w_buf_8_metal5_1000um_30ps:11 1.7766
13 w_buf_8_metal5_1000um_30ps:12 1.7766
14 w_buf_8_metal5_1000um_30ps:13 1.7766
15 w_buf_8_metal5_1000um_30ps:14 1.7766
16 w_buf_8_metal5_1000um_30ps:15 1.7766
17 w_buf_8_metal5_1000um_30ps:16 1.7766
18 w_buf_8_metal5_1000um_30ps:17 1.7766
19 w_buf_8_metal5_1000um_30ps:18 1.7766
20 w_buf_8_metal5_1000um_30ps:19 1.7766
21 w_buf_8_metal5_1000um_30ps:20 1.7766
22 w_buf_8_metal5_1000um_30ps:21 1.7766
23 w_buf_8_metal5_1000um_30ps:22 1.7766
24 w_buf_8_metal5_1000um_30ps:23 1.7766
25 w_buf_8_metal5_1000um_30ps:24 1.7766
26 w_buf_8_metal5_1000um_30ps:25 1.7766
27 w_buf_8_metal5_1000um_30ps:26 1.7766
28 w_buf_8_metal5_1000um_30ps:27 1.7766
29 w_buf_8_metal5_1000um_30ps:28 1.7766
30 w_buf_8_metal5_1000um_30ps:29 1.7766
31 w_buf_8_metal5_1000um_30ps:30 1.7766
32 w_buf_8_metal5_1000um_30ps:31 1.7766
33 w_buf_8_metal5_1000um_30ps:32 1.7766
34 w_buf_8_metal5_1000um_30ps:33 1.7766
35 w_buf_8_metal5_1000um_30ps:34 1.7766
36 w_buf_8_metal5_1000um_30ps:35 1.7766
37 w_buf_8_metal5_1000um_30ps:36 1.7766
38 w_buf_8_metal5_1000um_30ps:37 1.7766
39 w_buf_8_metal5_1000um_30ps:38 1.7766
40 w_buf_8_metal5_1000um_30ps:39 1.7766
41 w_buf_8_metal5_1000um_30ps:40 1.7766
42 w_buf_8_metal5_1000um_30ps:41 1.7766
43 w_buf_8_metal5_1000um_30ps:42 1.7766
44 w_buf_8_metal5_1000um_30ps:43 1.7766
45 w_buf_8_metal5_1000um_30ps:44 1.7766
46 w_buf_8_metal5_1000um_30ps:45 1.7766
47 w_buf_8_metal5_1000um_30ps:46 1.7766
48 w_buf_8_metal5_1000um_30ps:47 1.7766
49 w_buf_8_metal5_1000um_30ps:48 1.7766
50 w_buf_8_metal5_1000um_30ps:49 1.7766
51 r_buf_8_metal5_1000um_30ps:A 0.8883
*RES
1 d_buf_8_metal5_1000um_30ps:X w_buf_8_metal5_1000um_30ps:1 10.3
2 w_buf_8_metal5_1000um_30ps:1 w_buf_8_metal5_1000um_30ps:2 10.3
3 w_buf_8_metal5_1000um_30ps:2 w_buf_8_metal5_1000um_30ps:3 10.3
4 w_buf_8_metal5_1000um_30ps:3 w_buf_8_metal5_1000um_30ps:4 10.3
5 w_buf_8_metal5_1000um_30ps:4 w_buf_8_metal5_1000um_30ps:5 10.3
6 w_buf_8_metal5_1000um_30ps:5 w_buf_8_metal5_1000um_30ps:6 10.3
7 w_buf_8_metal5_1000um_30ps:6 w_buf_8_metal5_1000um_30ps:7 10.3
8 w_buf_8_metal5_1000um_30ps:7 w_buf_8_metal5_1000um_30ps:8 10.3
9 w_buf_8_metal5_1000um_30ps:8 w_buf_8_metal5_1000um_30ps:9 10.3
10 w_buf_8_metal5_1000um_30ps:9 w_buf_8_metal5_1000um_30ps:10 10.3
11 w_buf_8_metal5_1000um_30ps:10 w_buf_8_metal5_1000um_30ps:11 10.3
12 w_buf_8_metal5_1000um_30ps:11 w_buf_8_metal5_1000um_30ps:12 10.3
13 w_buf_8_metal5_1000um_30ps:12 w_buf_8_metal5_1000um_30ps:13 10.3
14 w_buf_8_metal5_1000um_30ps:13 w_buf_8_metal5_1000um_30ps:14 10.3
15 w_buf_8_metal5_1000um_30ps:14 w_buf_8_metal5_1000um_30ps:15 10.3
16 w_buf_8_metal5_1000um_30ps:15 w_buf_8_metal5_1000um_30ps:16 10.3
17 w_buf_8_metal5_1000um_30ps:16 w_buf_8_metal5_1000um_30ps:17 10.3
18 w_buf_8_metal5_1000um_30ps:17 w_buf_8_metal5_1000um_30ps:18 10.3
19 w_buf_8_metal5_1000um_30ps:18 w_buf_8_metal5_1000um_30ps:19 10.3
20 w_buf_8_metal5_1000um_30ps:19 w_buf_8_metal5_1000um_30ps:20 10.3
21 w_buf_8_metal5_1000um_30ps:20 w_buf_8_metal5_1000um_30ps:21 10.3
22 w_buf_8_metal5_1000um_30ps:21 w_buf_8_metal5_1000um_30ps:22 10.3
23 w_buf_8_metal5_1000um_30ps:22 w_buf_8_metal5_1000um_30ps:23 10.3
24 w_buf_8_metal5_1000um_30ps:23 w_buf_8_metal5_1000um_30ps:24 10.3
25 w_buf_8_metal5_1000um_30ps:24 w_buf_8_metal5_1000um_30ps:25 10.3
26 w_buf_8_metal5_1000um_30ps:25 w_buf_8_metal5_1000um_30ps:26 10.3
27 w_buf_8_metal5_1000um_30ps:26 w_buf_8_metal5_1000um_30ps:27 10.3
28 w_buf_8_metal5_1000um_30ps:27 w_buf_8_metal5_1000um_30ps:28 10.3
29 w_buf_8_metal5_1000um_30ps:28 w_buf_8_metal5_1000um_30ps:29 10.3
30 w_buf_8_metal5_1000um_30ps:29 w_buf_8_metal5_1000um_30ps:30 10.3
31 w_buf_8_metal5_1000um_30ps:30 w_buf_8_metal5_1000um_30ps:31 10.3
32 w_buf_8_metal5_1000um_30ps:31 w_buf_8_metal5_1000um_30ps:32 10.3
33 w_buf_8_metal5_1000um_30ps:32 w_buf_8_metal5_1000um_30ps:33 10.3
34 w_buf_8_metal5_1000um_30ps:33 w_buf_8_metal5_1000um_30ps:34 10.3
35 w_buf_8_metal5_1000um_30ps:34 w_buf_8_metal5_1000um_30ps:35 10.3
36 w_buf_8_metal5_1000um_30ps:35 w_buf_8_metal5_1000um_30ps:36 10.3
37 w_buf_8_metal5_1000um_30ps:36 w_buf_8_metal5_1000um_30ps:37 10.3
38 w_buf_8_metal5_1000um_30ps:37 w_buf_8_metal5_1000um_30ps:38 10.3
39 w_buf_8_metal5_1000um_30ps:38 w_buf_8_metal5_1000um_30ps:39 10.3
40 w_buf_8_metal5_1000um_30ps:39 w_buf_8_metal5_1000um_30ps:40 10.3
41 w_buf_8_metal5_1000um_30ps:40 w_buf_8_metal5_1000um_30ps:41 10.3
42 w_buf_8_metal5_1000um_30ps:41 w_buf_8_metal5_1000um_30ps:42 10.3
43 w_buf_8_metal5_1000um_30ps:42 w_buf_8_metal5_1000um_30ps:43 10.3
44 w_buf_8_metal5_1000um_30ps:43 w_buf_8_metal5_1000um_30ps:44 10.3
45 w_buf_8_metal5_1000um_30ps:44 w_buf_8_metal5_1000um_30ps:45 10.3
46 w_buf_8_metal5_1000um_30ps:45 w_buf_8_metal5_1000um_30ps:46 10.3
47 w_buf_8_metal5_1000um_30ps:46 w_buf_8_metal5_1000um_30ps:47 10.3
48 w_buf_8_metal5_1000um_30ps:47 w_buf_8_metal5_1000um_30ps:48 10.3
49 w_buf_8_metal5_1000um_30ps:48 w_buf_8_metal5_1000um_30ps:49 10.3
50 w_buf_8_metal5_1000um_30ps:49 r_buf_8_metal5_1000um_30ps:A 10.3
*END
